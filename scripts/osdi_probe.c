/* Newton trace of the OSDI devices in an ngspice run, for finding the cause of a simulator stop.
 *   gcc -O1 -fPIC -shared -o build/osdi_probe.so scripts/osdi_probe.c -ldl -lm
 *   OSDI_PROBE_MODEL=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi LD_PRELOAD=$PWD/build/osdi_probe.so ngspice -b deck.sp
 * Reports go to stderr. Optional settings: OSDI_PROBE_AFTER (s), OSDI_PROBE_WATCH (part of an instance name),
 * OSDI_PROBE_JUMP (V), OSDI_PROBE_RESTART (s), and for a record of each retry and excursion OSDI_PROBE_GROUP (part of
 * the instance names of a block), OSDI_PROBE_LATCH (an instance whose drain less gate is the decision) and
 * OSDI_PROBE_EXCURSION (V). OSDI_PROBE_DUMP or OSDI_PROBE_FORCE (a file) write out, or impose, every node of the
 * model's instances at Newton iteration OSDI_PROBE_ITERATION of the first retry at or after OSDI_PROBE_AT (s); a
 * forced iterate reaches the other devices one iteration later. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* the leading fields of the OSDI 0.4 descriptor, in their ABI order */
typedef struct { uint32_t first, second; } NodePair;
typedef struct {
  char *name, *units, *residual_units;
  uint32_t resist_residual_offset, react_residual_offset, resist_limit_offset, react_limit_offset;
  bool is_flow;
} Node;
typedef struct { char **names; double *values; char **string_names; char **string_values; } Parameters;
typedef struct {
  Parameters parameters;
  double time;
  double *solution, *previous_state, *next_state;
  uint32_t flags;
} Information;
typedef struct {
  char *name;
  uint32_t node_count, terminal_count;
  Node *nodes;
  uint32_t jacobian_count;
  void *jacobian_entries;
  uint32_t collapsible_count;
  NodePair *collapsible;
  uint32_t collapsed_offset;
  void *noise_sources;
  uint32_t noise_count, parameter_count, instance_parameter_count, operating_count;
  void *parameter_table;
  uint32_t node_mapping_offset, jacobian_pointer_offset, state_count, state_index_offset, bound_step_offset,
      instance_size, model_size;
  void *access, *setup_model, *setup_instance;
  uint32_t (*evaluate)(void *handle, void *instance, void *model, Information *information);
} Descriptor;
typedef struct { uint32_t kind; char *name; } Handle;

#define ANALYSIS_DC 2048
#define ANALYSIS_TRAN 8192
#define SLOTS 65536

static Descriptor *descriptor;
static uint32_t (*model_evaluate)(void *, void *, void *, Information *);

static double after, jump_limit = INFINITY, restart_after = INFINITY;
static const char *watched;
static int reports, traces, jumps, restarts;
static bool input_reported;

static void *slot_instance[SLOTS];
static double slot_time[SLOTS], slot_volts[SLOTS][4];
static bool slot_remembered[SLOTS];

static double attempt_time = -1, last_jump_time = -1;
static const char *group, *latch;
static double excursion_limit = INFINITY;

/* instances in order of first evaluation, for the dump and the forced iterate */
static void **instances;
static const char **instance_names;
static int instance_count, instance_room;
static const char *dump_path, *force_path;
static double iterate_at = INFINITY;
static int iterate_number = 2, iteration;
static bool iterate_done, iterate_armed;
static void *leader;

/* one attempt at a time point, reported once the next attempt shows whether it was accepted */
static struct {
  bool retry, finite, started;
  int iterations;
  double first, largest, start_decision, end_decision, accepted_decision;
} attempt;
static unsigned char *known;
static double *accepted;
static uint32_t known_size;

static uint32_t *mapping(void *instance) {
  return (uint32_t *)((char *)instance + descriptor->node_mapping_offset);
}

static int slot_of(void *instance) {
  uintptr_t slot = ((uintptr_t)instance >> 4) % SLOTS;
  for (int step = 0; step < SLOTS; step++, slot = (slot + 1) % SLOTS) {
    if (slot_instance[slot] == instance) return (int)slot;
    if (!slot_instance[slot]) {
      slot_instance[slot] = instance;
      slot_time[slot] = -1;
      return (int)slot;
    }
  }
  return -1;
}

static void print_nodes(void *instance, const double *solution) {
  uint32_t *map = mapping(instance);
  for (uint32_t node = 0; node < descriptor->node_count; node++)
    fprintf(stderr, "    %-12s %6u  %.17g\n", descriptor->nodes[node].name, map[node], solution[map[node]]);
}

static void mark_nodes(void *instance) {
  uint32_t *map = mapping(instance);
  for (uint32_t node = 0; node < descriptor->node_count; node++) {
    uint32_t index = map[node];
    if (index >= known_size) {
      uint32_t size = index + 4096;
      known = realloc(known, size);
      memset(known + known_size, 0, size - known_size);
      accepted = realloc(accepted, size * sizeof(double));
      known_size = size;
    }
    if (index) known[index] = 1;
  }
}

static void report_attempt(double next_time) {
  if (!group || attempt_time < after || attempt_time < 0) return;
  bool accepted = next_time > attempt_time;
  if (attempt.retry || attempt.largest > excursion_limit || !attempt.finite)
    fprintf(stderr,
            "ATTEMPT %.12e s %s iterations %d largest %.4g V first update %.4g V %s decision start %+.5f end %+.5f "
            "accepted before %+.5f %s\n",
            attempt_time, attempt.retry ? "retry" : "new", attempt.iterations, attempt.largest, attempt.first,
            attempt.finite ? "finite" : "nan", attempt.start_decision, attempt.end_decision, attempt.accepted_decision,
            accepted ? "accepted" : "rejected");
  if (accepted) attempt.accepted_decision = attempt.end_decision;
}

/* A new time means a new attempt: later than the last one, that one was accepted; earlier, it was rejected, and
   the retry may start from the accepted solution instead of the rejected one. */
static void attempt_boundary(Information *information) {
  double time = information->time;
  if (time == attempt_time) return;
  report_attempt(time);
  attempt.retry = time < attempt_time;
  iteration = 0;
  leader = NULL;
  iterate_armed = !iterate_done && attempt.retry && time >= iterate_at;
  attempt.finite = true;
  attempt.started = false;
  attempt.iterations = 0;
  attempt.largest = 0;
  attempt.first = 0;
  if (time > attempt_time) {
    for (uint32_t index = 1; index < known_size; index++)
      if (known[index]) accepted[index] = information->solution[index];
  } else if (time >= restart_after) {
    for (uint32_t index = 1; index < known_size; index++)
      if (known[index]) information->solution[index] = accepted[index];
    restarts++;
    if (restarts <= 20 || restarts % 100 == 0)
      fprintf(stderr, "RESTART %d: retry at %.12e s from the solution accepted before the attempt at %.12e s\n",
              restarts, time, attempt_time);
  }
  attempt_time = time;
}

static void remember_instance(void *instance, const char *name) {
  int slot = slot_of(instance);
  if (slot < 0 || slot_remembered[slot]) return;
  slot_remembered[slot] = true;
  if (instance_count == instance_room) {
    instance_room = instance_room ? 2 * instance_room : 1024;
    instances = realloc(instances, instance_room * sizeof(void *));
    instance_names = realloc(instance_names, instance_room * sizeof(char *));
  }
  instances[instance_count] = instance;
  instance_names[instance_count++] = name;
}

static void dump_iterate(const Information *information) {
  FILE *file = fopen(dump_path, "w");
  if (!file) {
    fprintf(stderr, "osdi_probe: cannot write %s\n", dump_path);
    exit(3);
  }
  for (int k = 0; k < instance_count; k++) {
    uint32_t *map = mapping(instances[k]);
    for (uint32_t node = 0; node < descriptor->node_count; node++)
      fprintf(file, "%s %u %.17g\n", instance_names[k], node, information->solution[map[node]]);
  }
  fclose(file);
  fprintf(stderr, "DUMP iteration %d of the retry at %.12e s to %s\n", iteration, information->time, dump_path);
}

static void force_iterate(Information *information) {
  FILE *file = fopen(force_path, "r");
  if (!file) {
    fprintf(stderr, "osdi_probe: cannot read %s\n", force_path);
    exit(3);
  }
  char name[512];
  unsigned node;
  double volts;
  int written = 0, missing = 0;
  while (fscanf(file, "%511s %u %lf", name, &node, &volts) == 3) {
    int k = 0;
    while (k < instance_count && strcmp(instance_names[k], name) != 0) k++;
    if (k == instance_count || node >= descriptor->node_count) {
      missing++;
      continue;
    }
    information->solution[mapping(instances[k])[node]] = volts;
    written++;
  }
  fclose(file);
  fprintf(stderr, "FORCE iteration %d of the retry at %.12e s: %d values from %s, %d not matched\n", iteration,
          information->time, written, force_path, missing);
}

/* a new iteration starts whenever the first instance of the attempt is evaluated again */
static void iterate_hooks(void *instance, Information *information) {
  if (!leader) leader = instance;
  if (instance != leader) return;
  iteration++;
  if (!(dump_path || force_path) || !iterate_armed || iteration != iterate_number) return;
  iterate_armed = false;
  iterate_done = true;
  if (dump_path) dump_iterate(information);
  if (force_path) force_iterate(information);
}

static void check_jump(void *instance, const char *name, const Information *information) {
  int slot = slot_of(instance);
  if (slot < 0) return;
  uint32_t *map = mapping(instance);
  double largest = 0;
  for (int terminal = 0; terminal < 4; terminal++) {
    double volts = information->solution[map[terminal]];
    if (slot_time[slot] == information->time) largest = fmax(largest, fabs(volts - slot_volts[slot][terminal]));
    slot_volts[slot][terminal] = volts;
  }
  slot_time[slot] = information->time;
  if (largest > jump_limit && information->time != last_jump_time && ++jumps <= 500) {
    last_jump_time = information->time;
    fprintf(stderr, "JUMP %d: %s moved %.3g V in one Newton update at %.12e s\n", jumps, name, largest,
            information->time);
  }
}

static void record_attempt(void *instance, const char *name, const Information *information) {
  uint32_t *map = mapping(instance);
  if (strstr(name, group)) {
    for (int terminal = 0; terminal < 4; terminal++) {
      double volts = information->solution[map[terminal]];
      if (!isfinite(volts)) attempt.finite = false;
      else attempt.largest = fmax(attempt.largest, fabs(volts));
      if (iteration == 2 && isfinite(volts)) attempt.first = fmax(attempt.first, fabs(volts));
    }
  }
  if (latch && strstr(name, latch)) {
    double decision = information->solution[map[0]] - information->solution[map[1]];
    if (!attempt.started) attempt.start_decision = decision;
    attempt.started = true;
    attempt.end_decision = decision;
    attempt.iterations++;
  }
}

static uint32_t probed_evaluate(void *handle, void *instance, void *model, Information *information) {
  const char *name = ((Handle *)handle)->name;
  bool transient = (information->flags & ANALYSIS_TRAN) && !(information->flags & ANALYSIS_DC);
  mark_nodes(instance);
  remember_instance(instance, name);
  if (transient) {
    attempt_boundary(information);
    iterate_hooks(instance, information);
    if (information->time > 0) check_jump(instance, name, information);
    if (group) record_attempt(instance, name, information);
  }
  if (!transient || information->time < after) return model_evaluate(handle, instance, model, information);

  uint32_t *map = mapping(instance);
  if (watched && strstr(name, watched) && ++traces <= 5000)
    fprintf(stderr, "TRACE %s %.12e D %.6g G %.6g S %.6g B %.6g\n", name, information->time,
            information->solution[map[0]], information->solution[map[1]], information->solution[map[2]],
            information->solution[map[3]]);
  bool finite_input = true;
  for (uint32_t node = 0; node < descriptor->node_count; node++)
    finite_input = finite_input && isfinite(information->solution[map[node]]);
  if (!finite_input && !input_reported) {
    input_reported = true;
    fprintf(stderr, "INPUT not finite first at %s, %.12e s\n", name, information->time);
    print_nodes(instance, information->solution);
  }

  uint32_t result = model_evaluate(handle, instance, model, information);
  if (!finite_input || reports >= 40) return result;
  for (uint32_t node = 0; node < descriptor->node_count; node++) {
    const Node *entry = &descriptor->nodes[node];
    double current = entry->resist_residual_offset != UINT32_MAX
                         ? *(double *)((char *)instance + entry->resist_residual_offset) : 0;
    double charge = entry->react_residual_offset != UINT32_MAX
                        ? *(double *)((char *)instance + entry->react_residual_offset) : 0;
    if (!isfinite(current) || !isfinite(charge)) {
      reports++;
      fprintf(stderr, "OUTPUT not finite: %s node %s current %g charge %g at %.12e s\n", name, entry->name, current,
              charge, information->time);
      print_nodes(instance, information->solution);
      break;
    }
  }
  return result;
}

static double setting(const char *name, double otherwise) {
  const char *text = getenv(name);
  return text ? atof(text) : otherwise;
}

__attribute__((constructor)) static void install(void) {
  const char *path = getenv("OSDI_PROBE_MODEL");
  if (!path) return;
  dlopen("libm.so.6", RTLD_NOW | RTLD_GLOBAL);
  void *library = dlopen(path, RTLD_NOW | RTLD_LOCAL);
  if (!library) {
    fprintf(stderr, "osdi_probe: %s\n", dlerror());
    return;
  }
  const uint32_t *major = dlsym(library, "OSDI_VERSION_MAJOR"), *minor = dlsym(library, "OSDI_VERSION_MINOR");
  const uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
  descriptor = dlsym(library, "OSDI_DESCRIPTORS");
  if (!major || !minor || !count || !descriptor || *major != 0 || *minor != 4 || *count != 1) {
    fprintf(stderr, "osdi_probe: %s is not a single-model OSDI 0.4 library, left alone\n", path);
    descriptor = NULL;
    return;
  }

  /* the descriptor sits in relocated read-only data */
  long page = sysconf(_SC_PAGESIZE);
  uintptr_t start = (uintptr_t)&descriptor->evaluate & ~(uintptr_t)(page - 1);
  if (mprotect((void *)start, (size_t)page, PROT_READ | PROT_WRITE) != 0) {
    fprintf(stderr, "osdi_probe: cannot write the descriptor of %s\n", path);
    return;
  }
  model_evaluate = descriptor->evaluate;
  descriptor->evaluate = probed_evaluate;

  after = setting("OSDI_PROBE_AFTER", 0);
  jump_limit = setting("OSDI_PROBE_JUMP", INFINITY);
  restart_after = setting("OSDI_PROBE_RESTART", INFINITY);
  watched = getenv("OSDI_PROBE_WATCH");
  group = getenv("OSDI_PROBE_GROUP");
  latch = getenv("OSDI_PROBE_LATCH");
  excursion_limit = setting("OSDI_PROBE_EXCURSION", INFINITY);
  dump_path = getenv("OSDI_PROBE_DUMP");
  force_path = getenv("OSDI_PROBE_FORCE");
  iterate_at = setting("OSDI_PROBE_AT", INFINITY);
  iterate_number = (int)setting("OSDI_PROBE_ITERATION", 2);
  fprintf(stderr, "osdi_probe: %s, %u nodes, on %s\n", descriptor->name, descriptor->node_count, path);
}
