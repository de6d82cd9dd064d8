/* Newton trace of the OSDI devices in an ngspice run, for finding the cause of a simulator stop.
 *   gcc -O1 -fPIC -shared -o build/osdi_probe.so scripts/osdi_probe.c -ldl -lm
 *   OSDI_PROBE_MODEL=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi LD_PRELOAD=$PWD/build/osdi_probe.so ngspice -b deck.sp
 * Reports go to stderr. Optional settings: OSDI_PROBE_AFTER (s), OSDI_PROBE_WATCH (part of an instance name),
 * OSDI_PROBE_JUMP (V), OSDI_PROBE_RESTART (s). */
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

static double attempt_time = -1, last_jump_time = -1;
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

/* A new time means a new attempt: later than the last one, that one was accepted; earlier, it was rejected, and
   the retry may start from the accepted solution instead of the rejected one. */
static void attempt_boundary(Information *information) {
  double time = information->time;
  if (time == attempt_time) return;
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

static uint32_t probed_evaluate(void *handle, void *instance, void *model, Information *information) {
  const char *name = ((Handle *)handle)->name;
  bool transient = (information->flags & ANALYSIS_TRAN) && !(information->flags & ANALYSIS_DC);
  mark_nodes(instance);
  if (transient) {
    attempt_boundary(information);
    if (information->time > 0) check_jump(instance, name, information);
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
  fprintf(stderr, "osdi_probe: %s, %u nodes, on %s\n", descriptor->name, descriptor->node_count, path);
}
