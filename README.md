# rodwakesar

rodwakesar is a 10-bit, 250 kS/s single-ended successive-approximation ADC hard macro on IHP SG13G2, for the
biopotential and optical-pulse channels of a wearable hub chip. It converts 0 to 0.9 V against a 0.9 V reference,
runs from a 4 MHz clock in 16 clocks a conversion, and is powered down between bursts with a defined wake-up of
exactly 8 clocks. The analog part is five hand-written SPICE blocks on sg13_lv devices, and the conversion control is
synthesisable SystemVerilog on sg13g2_stdcell.

```
VREF --10k-- vref (5 pF) --+--> refbuf: constant-gm bias, two-stage Miller op amp, Cc --> REF --+-- 10 pF decap
                           +-- 180 kOhm from vref to REF until ref_en rises                   +-- DAC drivers (d9..d0)
                                                                                              +-- VX divider (2/3 REF, on with ref_en)
VIN --5k-- vin --> sampler: transmission gates (trk) --> bottom plates b10..b0 --> 1024 unit caps --> X --+--> comparator inp
                   sampler: X and Y reset switches to VX, opened first; Y held on its capacitor -------------+--> comparator inn --> dec
CLK, START, PD --> sar_ctrl --> trk, d[9:0], cmp_clk, ref_en, CODE[9:0], DONE, READY  <-- dec
```

The input is sampled on the bottom plates of a binary-weighted cap_cmim array whose top plate X is reset to
VX = 2/3 REF during tracking. A second node Y is reset to VX by a matched switch at the same instant, and the
StrongARM comparator compares X with the held Y once a bit cycle, so the sampling instant is the opening of those
two switches and later motion of VX never reaches a decision. The reference buffer drives REF, which carries 10 pF
of decoupling and resettles within the first half of each bit cycle.

In power-down every bias is off and the sampler holds its state: the NMOS halves of the track and reset switches
are open and the PMOS halves stay on, so the plates rest at VIN and X, Y and VX at REF, and no wide NMOS gate
tunnels over its channel. REF is held on the VREF pin through about 180 kOhm of rhigh. When PD falls the bias starts
at once, while the buffer's output stage stays off (M5's gate on VDDA, M6 cut at its drain). At ref_en, two clocks
later, the hold path opens, the output stage is released and the VX divider connects together. From a power-down
in which REF has reached VREF, with PD falling 1 ns before a rising CLK edge, the VREF pin moves by about 1 mV at
wake-up; it moves by under 10 mV at power-down entry from an active conversion.

The reference buffer is drawn: `layout/refbuf.py` places the kit's PCells one at a time and writes
`build/layout/refbuf.gds` (picture and floorplan in `doc/refbuf_layout.md`). Every bench of the sign-off runs it as
extracted by Magic with its wiring capacitance, and `signoff/refbuf.toml` checks its DRC, LVS and phase margin on its
own.

## Results

All figures come from one run: `.ci/run` on a clean clone of commit 7a07174, 26 December 2026 (the **CI run**),
which ended `SIGNOFF OPEN rodwakesar` and `SIGNOFF PASS refbuf`, caught all three planted faults of the macro and the
one of the buffer, passed 700 tests and printed `ci: 26 minutes`. The clean-clone run of commit fd8eff6, the same
code but for a wrapped line and the list of open items, gave the same figures and printed `ci: 28 minutes`. Later
commits change only the documents and comments; the clean-clone run of commit b4d5fac, 27 December 2026, gave the
same figures and printed `ci: 33 minutes`. In every
bench the reference buffer is the one extracted from its drawn layout (Magic, capacitance only); the sampler, DAC
and comparator are schematics with estimated wire loads. The model's rows come from the behavioural model with
parameters measured on those transistors at the same corner. Rows marked (project) are the project's own budgets,
the others the specification's; rows marked (not bound) are printed beside the specification's rows. Open rows are
listed in `signoff/pending`: dc_error_mismatch alone, because two of its five mismatch samples stop in ngspice
(failure note on the retried step that starts from a rejected solution).

| Row | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | Limit |
|---|---|---|---|---|
| dc_error: endpoint-fitted code error at 8 DC levels (dc_error_tt at tt) | 0.71 LSB | 0.43 LSB | 1.14 LSB | at most 1.5 LSB |
| offset, untrimmed (not bound) | -0.14 LSB | -0.31 LSB | +1.10 LSB | none |
| gain_error_pct, printed by the adc bench (not bound) | +0.42 % | +0.94 % | -0.31 % | none |
| model_agreement: model codes against transistor codes at the 8 levels | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB |
| resettle: REF error at each decision | 0.0020 mV | 0.0520 mV | 0.0009 mV | at most 0.44 mV |
| active_power at 250 kS/s, analog and controller | 271.4 uW | | | at most 320 uW at tt |
| phase_margin of the buffer in the macro, worse of MSB trial and tracking | 73.3 deg | 75.0 deg | 71.0 deg | at least 60 deg |
| phase_margin of the buffer alone under the macro's load (refbuf configuration) | 74.0 deg | 75.6 deg | 71.7 deg | at least 60 deg |
| pole_q, closed form with the right-half-plane zero | 0.621 | 0.556 | 0.672 | 0.5 to 0.707 |
| bias_startup from PD falling | 156 ns | 173 ns | 162 ns | at most 500 ns |
| noise, input-referred estimate | 120.9 uV | 110.9 uV | 134.3 uV | at most 160 uV |
| comparator_noise (not bound) | 63.8 uV | 53.7 uV | 77.0 uV | none |
| ready_clocks, conversion_clocks, track_clocks | 8, 16, 3 | 8, 16, 3 | 8, 16, 3 | 8, 16, 3 |
| ref_at_ready | 0.0004 mV | 0.0006 mV | 0.0062 mV | at most 0.44 mV |
| first_code against a later code | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB |
| ref_settle_stretch (stretch), from a power-down in which REF has reached VREF, PD falling 1 ns before a rising CLK edge | 0.37 us | 0.46 us | 0.36 us | at most 1 us |
| VREF pin at wake-up, printed by the wake bench (not bound), under the conditions of ref_settle_stretch | 1.10 mV | 0.94 mV | 1.28 mV | the plan's 10 mV |
| VREF pin at power-down entry, printed by the wake bench (not bound) | 4.59 mV | 3.18 mV | 6.64 mV | the plan's 10 mV |
| pd_current: analog supply in power-down, worst of VIN at 0 V, mid-scale and 0.9 V | 5.4 nA | 0.7 nA | 148.1 nA | at most 200 nA at ff (design aim 170 nA) |
| pd_floating: nets left floating in power-down, from both rails | 0 | 0 | 0 | 0 |
| logic_leakage (not bound) | 29.8 nA | 3.4 nA | 897 nA | none |
| sndr: model, -1 dBFS coherent sine of 4096 samples (sndr_stretch alike) | 59.30 dB | 59.46 dB | 58.43 dB | at least 58 dB (stretch 59 dB) |
| buffer_q: Q fitted to REF's recovery, as the model takes it (stretch) | 1.22 | 1.25 | 1.23 | none |
| comparator_decision at 90 uV, worse sign (project) | 10.9 ns | 16.8 ns | 8.0 ns | at most 20 ns |
| comparator_sign: wrong decisions (project) | 0 | 0 | 0 | 0 |
| tracking_rise, tracking_fall after a full-scale step (project) | 0.0078, 0.0066 LSB | 0.038, 0.039 LSB | 0.0017, 0.0014 LSB | at most 0.1 LSB |
| sampling_bow: spread of the sampled input over the 8 levels (project) | 0.037 LSB | 0.052 LSB | 0.125 LSB | at most 0.3 LSB |
| loop_operating_point: held state of the loop bench (project) | 0.031 mV | 0.005 mV | 0.40 mV | at most 10 mV |
| noise_operating_point: held state of the noise bench (project) | 0.30 mV | 0.050 mV | 3.53 mV | at most 10 mV |

The controller's rows have no corner of their own (same run):

| Row | Figure | Limit |
|---|---|---|
| logic_bench: failed checks of the self-checking testbench in Icarus, of 67401 | 0 | 0 |
| logic_reset: outputs x or z after the reset, PD high from time zero and after activity | 0 | 0 |
| setup_slack, worst of the kit's slow and fast corners with a 5% derate (slow 0.519, fast 0.450) | 0.450 ns | at least 0 |
| hold_slack, likewise (slow 0.379, fast 0.129) | 0.129 ns | at least 0 |
| route_violations after detailed routing in the stock OpenROAD flow | 0 | 0 |

The worst setup slack is the recovery of the reset synchroniser against PD's fall, timed as arriving 0.5 ns before
a clock edge (the READY row of the pin table); every other setup path has over 100 ns.

Mismatch, five samples at tt_1p20V_27C (the same run):

| Row | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 | Limit |
|---|---|---|---|---|---|---|
| dc_error_mismatch | 0.00 LSB | stopped | 0.86 LSB | 0.43 LSB | stopped | at most 1.5 LSB |
| offset (not bound) | -1.00 LSB | stopped | -1.80 LSB | -0.20 LSB | stopped | none |
| gain_error_pct (not bound) | 0.00 % | stopped | -0.63 % | +0.63 % | stopped | none |
| model_diff_lsb, printed (the model_agreement row judges the corners) | 0 LSB | stopped | 1 LSB | 1 LSB | stopped | 1 LSB at the corners |

Samples 2 and 5 stop with "Timestep too small" 7 to 8 ns after a strobe, in the comparator's regeneration, at
17.13 and 4.38 us. The cause lies in ngspice: a rejected time step is retried from the rejected solution, from which
the compiled transistors, which limit no voltage, run to NaN (failure notes on the retried step that starts from a
rejected solution and on the stopped mismatch sample). `make mismatch` runs the same bench in 50 samples; its run
on the circuit of commit b5dd239 (buffer extracted, other blocks schematic): 40 finish
with 0.53 LSB of mean error and 1.14 LSB at worst, 8 stop in the conversion, one in its offset deck, and one needed
the wider offset deck that the bench now has (Crossings of the ranges and the sweep around the carries). The adc and
wake benches run at trtol 3 in place of the 1 that ngspice sets for a circuit with XSPICE devices; it gives the same
codes at every corner and sample (failure note on trtol in the adc bench).

The power-down current at ff is 148.1 nA against the specification's 200 nA and the design aim of 170 nA. The pd
bench names its largest leakers at VIN = 0 V: the buffer's extracted devices x44, x41, x19, x48 and x36 (21.1, 10.9,
9.7, 9.7 and 7.5 nA) and the sampler's xmyp (6.5 nA); the DAC's devices that are off in power-down were resized for
it (failure note on the power-down current at ff).

The drawn buffer alone (refbuf configuration, same run): DRC clean, LVS match, area 14121 um², LU.b reach 5.34 um
against 20 um, and wide-line spacing margins of 20, 1.56, 10.2 and 20 um on Metal1, Metal2 to 5 (wide), Metal2
to 5 (very wide) and TopMetal2; 20 um is the script's search reach, read where no wide line has a neighbour nearer.

The crossings of the ranges that the three corners leave out, and the sweep around the major carries, are in
`doc/crossings.rst`. The datasheet (`doc/datasheet.md`) gives the electrical characteristics with the model's
spectral figures and linearity, and a sine converted on transistors beside the model.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic supply; it must come from the same supply voltage as VDDA, within 20 mV, because the logic drives analog gates without level shifters. The pins are separate only so that the analog current can be measured alone. |
| VIN | input | 0 to 0.9 V, driven through 5 kOhm |
| VREF | input | 0.9 V, driven through 10 kOhm; it sees a gate, a 5 pF filter capacitor and, in power-down, REF |
| CLK | input | 4 MHz, 50% duty |
| START | input | synchronous to CLK; sampled at rising edges at which READY is high and no conversion runs; held high, conversions run back to back |
| PD | input | asynchronous, high for power-down, and the reset of the logic; it must be high while the supplies ramp |
| CODE[9:0] | output | straight binary, 0 V gives 0; updated once a conversion |
| DONE | output | high for one clock when CODE changes |
| READY | output | rises on the 8th rising CLK edge after PD falls; an edge less than 0.5 ns after PD falls is not counted |

## Sequences

| Edge after PD falls | Event |
|---|---|
| 0 (PD falls) | bias and input stage released; REF held on VREF through 180 kOhm, M5 off, M6 cut, VX divider off |
| 2 | ref_en rises: the hold path opens, M5 and M6 are released and the VX divider connects, together |
| 8 | READY rises |

| Edges of a conversion | Phase |
|---|---|
| 0 to 3 | tracking: trk high, the bottom plates follow VIN, X and Y are held at VX |
| 3 | sampling: trk falls, X and Y are released, then the transmission gates open, then the DAC goes to 512 |
| 3 to 13 | ten bit cycles: the comparator decides at each falling edge, the decision is registered at the next rising edge |
| 14 | CODE is loaded and DONE rises for one clock |
| 16 | trk rises, and the next conversion starts if START is high |

## Getting started

The tools are those of the machine image: ngspice 45 with d_cosim and Icarus Verilog, Yosys with read_slang, the
IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Two commands do all the set-up on a
fresh machine:

```
make convert     # builds the controller and the buffer's layout, converts the eight DC levels at the typical corner
make test        # installs the Python packages and runs the tests of the project's measurements
```

`make signoff` runs `signoff run` on `signoff/rodwakesar.toml`, the whole sign-off at the typical, slow and fast
corners, and on `signoff/refbuf.toml`, the drawn buffer alone. The last line of each output is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the list of open items in
`signoff/pending`. CI (`.ci/run`) builds everything from source, runs both sign-offs, prints `signoff/pending` and
runs `make test`.

Longer runs are make targets outside CI, with their configurations in `sweeps/`. The results of the sines are kept
in `doc/datasheet.md` and those of the others in `doc/crossings.rst`:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges that the three corners leave out |
| `make carries` | a staircase of inputs in quarter-LSB steps around codes 32, 64, 128, 256, 512 and 768 at tt and ss |
| `make sine` | a coherent -1 dBFS sine of 32 conversions on transistors at tt |
| `make sine48` | the same sine in 48 conversions at tt, ss and ff, beside the model's SNDR on the same samples |
| `make levels` | the adc bench at tt, ss and ff on a second set of eight DC levels, drawn from codes 20 to 1003 with seed 1 |
| `make mismatch` | the adc bench in 50 mismatch samples at tt: mean, sigma and worst case of dc_error, offset and gain error |

`make logic` and `make flow` run the controller's testbench and its OpenROAD flow by hand, and `make plots` and
`make model_plots` draw the datasheet's plots again from the run folders under `build/signoff/`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: cgm_bias, refbuf, sampler, dac, comparator, and sar_analog, the analog top level |
| rtl/ | sar_ctrl.sv, the controller; sar_ctrl_cosim.sv wraps it in one input and one output vector for d_cosim |
| benches/ | ngspice decks and command benches, benches/lib with the controller's boundary to the analog blocks, and benches/logic with the controller's testbenches |
| model/ | the behavioural model of the converter |
| flow/ | config.mk and constraints of the controller's OpenROAD flow |
| analysis/ | the project's measurements: endpoint fit, wake-up sequence, loop gain, floating nodes, model parameters, flow and logic reports |
| scripts/ | the Cc script, the DAC array generator, synthesis, the netlist writer and a Newton trace of the OSDI transistors for simulator stops |
| signoff/ | the sign-off configurations (the macro and the drawn buffer), the locked limits and the list of open items |
| layout/ | the buffer's layout script, the rule measurements (LU.b, wide-line spacing) and the picture script |
| sweeps/ | configurations of the runs outside CI: crossings of the ranges, the sweep around the carries, the sines, the second set of levels and the 50 mismatch samples |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | the datasheet and its plots (doc/plots, with the scripts that draw them), the design review, the crossings and the notes on design failures |

`circuits/dac.spice` is hand-written except for the unit array between its two marker comments, which
`scripts/gen_dac.py` writes. `benches/lib/ctrl_rtl.spice` and `ctrl_gates.spice` are written by
`scripts/gen_ctrl_boundary.py`. `make netlists` writes them again and fails if they differ from the committed files.

## CPU time

Minutes of one run of each bench in the clean-clone CI run of commit fd8eff6 (this machine's 8 cores, one
ngspice thread a run, eight runs at a time, nothing else running), read from the times of the files in each run
folder. The sign-off runs at reltol 1e-4, the power bench at 1e-3, and the adc and wake benches at trtol 3.

| Bench | Runs in a whole sign-off | Minutes a run | Where the time goes |
|---|---|---|---|
| adc | 8: tt, 5 mismatch samples at tt, ss, ff | 6.6 to 7.0 (0.6 and 3.1 for the samples that stop) | 34.5 us of transient: the wake-up and eight conversions of 16 clocks each, with the controller's RTL in Icarus through d_cosim, then about 25 s for the model's parameters (a second deck that strobes the comparator at 16 steps). Most of the time is in the PSP model of the 451 transistors; the 1024 unit capacitors add 1025 nodes. |
| model | 3, and 3 more for the planted DAC fault | 5.7 to 6.5 | The blocks' .noise, AC and a conversion on the analog top level (about 2 minutes), 16 sampling events on the analog top level from the tracking state's operating point (about 1), the comparator alone, the threshold at five DAC states strobed on the analog top level (about 3), then the model on 4096 samples and a ramp. |
| power | 1, at tt | 5.2 | The synthesised controller as 167 kit cells of transistors, over the wake-up and one conversion. |
| pd | 3 | 4.6 to 4.7 | Five transients: two from opposite rails for the floating check (30 us) and three from the rest state at VIN of 0 V, mid-scale and 0.9 V for the currents, with the synthesised controller on its cells. |
| wake | 3 | 2.6 | Wake-up, two conversions and power-down entry with the controller's RTL. |
| track | 3 | 1.7 to 1.8 | Five transients of the analog top level with the buffer and comparator. |
| startup | 3, and 3 more for the planted circuit fault | 1.5 to 1.6 | 14 us of two copies of the analog top level. |
| sample | 3 | 1.1 to 1.3 | One sampling event at each of the eight levels. |
| noise | 3 | 1.0 to 1.3 | .noise of the buffer and the comparator, and one short transient. |
| flow | 1 | 1.0 | The stock OpenROAD flow on sar_ctrl with two threads, and OpenSTA at the slow and fast corners. |
| loop, cc, comparator, logic | 3, 3, 3 and 1 (and 1 more for the planted controller fault) | 0.3 or less | AC analyses of the analog top level in two load states; the comparator alone; the controller's RTL. |
| refbuf configuration | 1 | about 1 | DRC, LVS and extraction, the loop bench at three corners, the rule measurements and the layout fault. |

signoff starts the eight adc runs first, so they fill every slot for about 7 minutes, and the model runs end the spec
group about 7.5 minutes later. That run took 28 minutes in all: the build and the buffer's configuration about 1,
the macro's spec group 15.0, its faults group 11.6 and the tests 1; the CI run of 7a07174 took 26 (spec group 14.4,
faults group 10.5), and the run of b4d5fac, whose circuits and benches differ only in two comments, 33 (spec
group 17.7, faults group 13.8), over the specification's aim of 30 minutes. In the faults group the model bench
with the
planted DAC fault ran at tt first and then at ss and ff, about 6 minutes each round. The clean-clone run of commit
b43221b, with the threshold at seven DAC states, also took 28 minutes, with its faults group cut short by two model
runs that failed; the run of commit cf00cf4 took 24, with the model bench stopping at ss. `.ci/run` prints its own
time in minutes as its last line.

Outside CI, `make levels` took 767 s for its three corners (two at a time), `make mismatch` 58 minutes for its 50
samples (five at a time, beside other runs), and `make sine48` about 35 minutes a corner (three at a time, beside
other runs).
