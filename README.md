# rodwakesar

rodwakesar is a 10-bit, 250 kS/s single-ended successive-approximation ADC hard macro on IHP SG13G2, for the
biopotential and optical-pulse channels of a wearable hub chip. It converts 0 to 0.9 V against a 0.9 V reference,
runs from a 4 MHz clock in 16 clocks a conversion, and is powered down between bursts with a defined wake-up of
exactly 8 clocks. The analog part is five hand-written SPICE blocks on sg13_lv devices, and the conversion control is
synthesisable SystemVerilog on sg13g2_stdcell.

```
VREF --10k-- vref (5 pF) --+--> refbuf: constant-gm bias, two-stage Miller op amp, Cc --> REF --+-- 10 pF decap
                           +-- 150 kOhm from vref to REF until ref_en rises                   +-- DAC drivers (d9..d0)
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
tunnels over its channel. REF is held on the VREF pin through 150 kOhm of rhigh. When PD falls the bias starts at
once, while the buffer's output stage stays off (M5's gate on VDDA, M6 cut at its drain). At ref_en, two clocks later,
the hold path opens, the output stage is released and the VX divider connects together, so the VREF pin moves by
about 1 mV at wake-up and by under 10 mV at power-down entry.

The reference buffer is drawn: `layout/refbuf.py` places the kit's PCells one at a time and writes
`build/layout/refbuf.gds` (picture and floorplan in `doc/refbuf_layout.md`). Every bench of the sign-off runs it as
extracted by Magic with its wiring capacitance, and `signoff/refbuf.toml` checks its DRC, LVS and phase margin on its
own.

## Results

All figures come from one run: `.ci/run` on a clean clone of commit 669a2fd, 26 December 2026 (the **CI run**),
which ended `SIGNOFF OPEN rodwakesar` and `SIGNOFF PASS refbuf`. Clean-clone runs of commits 007c182 and fc88fd9, the same
code but for a comment, gave the same figures in every row. The last, of commit e1036f5, in which one spectral
measurement serves the model and the sine bench, read the same figures but the model's SNDR, 60.48, 60.63 and
60.16 dB (failure note on the Nyquist bin), and printed `ci: 18 minutes`. In every bench the reference buffer is the one
extracted from its drawn layout (Magic, capacitance only); the sampler, DAC and comparator are schematics with
estimated wire loads. The model's rows come from the behavioural model with parameters measured on those
transistors at the same corner. Rows marked (project) are the project's own budgets, the others the
specification's; rows marked (not bound) are printed beside the specification's rows. Open rows are listed in
`signoff/pending`.

Since the CI run the model takes the comparator's threshold as the model bench measures it on the analog top level
at four DAC states. The bench of commit 803a27a reads the model's SNDR as 59.43, 59.92 and 57.93 dB at tt, ss and ff,
so the sndr row is missed at ff and stands in `signoff/pending` (failure note on SNDR with the threshold's rise).

| Row | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | Limit |
|---|---|---|---|---|
| dc_error: endpoint-fitted code error at 8 DC levels (dc_error_tt at tt) | 0.43 LSB | 0.57 LSB | 0.71 LSB | at most 1.5 LSB |
| offset, untrimmed (not bound) | -1.10 LSB | -0.27 LSB | -2.90 LSB | none |
| gain_error_pct, printed by the adc bench (not bound) | +0.31 % | +0.83 % | -0.31 % | none |
| model_agreement: model codes against transistor codes at the 8 levels | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB |
| resettle: REF error at each decision | 0.0021 mV | 0.0514 mV | 0.0021 mV | at most 0.44 mV |
| active_power at 250 kS/s, analog and controller | 272.4 uW | | | at most 320 uW at tt |
| phase_margin of the buffer in the macro, worse of MSB trial and tracking | 73.2 deg | 74.9 deg | 70.9 deg | at least 60 deg |
| phase_margin of the buffer alone under the macro's load (refbuf configuration) | 74.0 deg | 75.6 deg | 71.7 deg | at least 60 deg |
| pole_q, closed form with the right-half-plane zero | 0.624 | 0.561 | 0.674 | 0.5 to 0.707 |
| bias_startup from PD falling | 156 ns | 174 ns | 161 ns | at most 500 ns |
| noise, input-referred estimate | 120.9 uV | 110.9 uV | 134.2 uV | at most 160 uV |
| comparator_noise (not bound) | 63.8 uV | 53.7 uV | 77.0 uV | none |
| ready_clocks, conversion_clocks, track_clocks | 8, 16, 3 | 8, 16, 3 | 8, 16, 3 | 8, 16, 3 |
| ref_at_ready | 0.0009 mV | 0.0009 mV | 0.0015 mV | at most 0.44 mV |
| first_code against a later code | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB |
| ref_settle_stretch (stretch) | 0.37 us | 0.45 us | 0.36 us | at most 1 us |
| VREF pin at wake-up, printed by the wake bench (not bound) | 1.09 mV | 0.85 mV | 1.51 mV | the plan's 10 mV |
| VREF pin at power-down entry, printed by the wake bench (not bound) | 4.78 mV | 3.36 mV | 7.15 mV | the plan's 10 mV |
| pd_current: analog supply in power-down, worst of VIN at 0 V, mid-scale and 0.9 V | 6.3 nA | 0.7 nA | 195.7 nA | at most 200 nA at ff |
| pd_floating: nets left floating in power-down, from both rails | 0 | 0 | 0 | 0 |
| logic_leakage (not bound) | 29.8 nA | 3.4 nA | 897 nA | none |
| sndr: model, -1 dBFS coherent sine of 4096 samples (sndr_stretch alike) | 60.47 dB | 60.63 dB | 60.16 dB | at least 58 dB (stretch 59 dB) |
| buffer_q: Q fitted to REF's recovery, as the model takes it (stretch) | 1.22 | 1.25 | 1.23 | none |
| comparator_decision at 90 uV, worse sign (project) | 10.9 ns | 16.8 ns | 8.0 ns | at most 20 ns |
| comparator_sign: wrong decisions (project) | 0 | 0 | 0 | 0 |
| tracking_rise, tracking_fall after a full-scale step (project) | 0.0085, 0.0076 LSB | 0.033, 0.033 LSB | 0.0020, 0.0017 LSB | at most 0.1 LSB |
| sampling_bow: spread of the sampled input over the 8 levels (project) | 0.130 LSB | 0.152 LSB | 0.334 LSB, open | at most 0.3 LSB |
| loop_operating_point: held state of the loop bench (project) | 0.051 mV | 0.005 mV | 0.70 mV | at most 10 mV |
| noise_operating_point: held state of the noise bench (project) | 0.48 mV | 0.050 mV | 6.11 mV | at most 10 mV |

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
| dc_error_mismatch | 1.00 LSB | 0.00 LSB | 1.00 LSB | 0.57 LSB | 0.86 LSB | at most 1.5 LSB |
| offset (not bound) | -2.00 LSB | -2.00 LSB | -2.76 LSB | -1.20 LSB | -1.10 LSB | none |
| gain_error_pct (not bound) | 0.00 % | 0.00 % | -0.73 % | +0.63 % | +0.31 % | none |
| model_diff_lsb, printed (the model_agreement row judges the corners) | 1 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB at the corners |

offset_mismatch, a stretch row, spans -3.85 to +0.23 LSB (mean and 3 sigma of the five samples). The adc and wake
benches run at trtol 3 in place of the 1 that ngspice sets for a circuit with XSPICE devices; it gives the same codes
at every corner and sample, and sample 4, which stopped with "Timestep too small" at trtol 1, finishes (failure
notes on trtol in the adc bench and on the stopped mismatch sample).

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
| 0 (PD falls) | bias and input stage released; REF held on VREF through 150 kOhm, M5 off, M6 cut, VX divider off |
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

Minutes of one run of each bench in the CI run above (clean clone of commit 669a2fd on this machine's 8 cores, one
ngspice thread a run, eight runs at a time, nothing else running). The sign-off runs at reltol 1e-4, the power
bench at 1e-3, and the adc and wake benches at trtol 3.

| Bench | Runs in a whole sign-off | Minutes a run | Where the time goes |
|---|---|---|---|
| adc | 8: tt, 5 mismatch samples at tt, ss, ff | 5.7 to 5.9 | 34.5 us of transient: the wake-up and eight conversions of 16 clocks each, with the controller's RTL in Icarus through d_cosim, then about 15 s for the model's parameters (a second deck that strobes the comparator). Most of the time is in the PSP model of the 451 transistors; the 1024 unit capacitors add 1025 nodes. |
| power | 1, at tt | 4.7 | The synthesised controller as 167 kit cells of transistors, over the wake-up and one conversion. |
| pd | 3 | 3.8 to 4.4 | Five transients: two from opposite rails for the floating check (30 us) and three from the rest state at VIN of 0 V, mid-scale and 0.9 V for the currents, with the synthesised controller on its cells. |
| wake | 3 | 2.3 to 2.4 | Wake-up, two conversions and power-down entry with the controller's RTL. |
| model | 3, and 3 more for the planted DAC fault | 1.7 to 2.1 | The blocks' .noise, AC and a conversion on the analog top level, then the model on 4096 samples and a ramp. Since the CI run, 16 sampling events on the analog top level, one strobe of the comparator alone and 21 strobes of the analog top level at four DAC states as well. |
| track | 3 | 1.5 to 1.7 | Five transients of the analog top level with the buffer and comparator. |
| startup | 3, and 3 more for the planted circuit fault | 1.3 to 1.4 | 14 us of two copies of the analog top level. |
| noise | 3 | 0.9 to 1.2 | .noise of the buffer and the comparator, and one short transient. |
| sample | 3 | 1.0 | One sampling event at each of the eight levels. |
| flow | 1 | 1.0 | The stock OpenROAD flow on sar_ctrl with two threads, and OpenSTA at the slow and fast corners. |
| loop, cc | 3 each | 0.1 to 0.7 | AC analyses of the analog top level in two load states. |
| comparator, logic | 3 and 1 (and 1 more for the planted controller fault) | 0.1 | |
| refbuf configuration | 1 | about 1 | DRC, LVS and extraction, the loop bench at three corners, the rule measurements and the layout fault. |

The sampling events and the strobe that the model bench gained after the CI run took 56 s and 2.4 s of CPU at tt
when their decks were run by hand (commit f5bf5df, on a machine shared with other simulations, load about 4).
Whole runs of the bench on that commit took 2.4 to 3.7 minutes on the same machine, and one run of the bench before
them took 2.0 minutes at tt, so a quiet CI run should see about one minute more a run.
The threshold deck that followed on commit 803a27a took 85 to 102 s at the three corners, and whole runs of the bench
4.2 to 4.5 minutes, two at a time on a machine with a load of about 3, so a CI run should see about 1.5 minutes more
a run again.

signoff starts the eight adc runs first, so they fill every slot for about 6 minutes, and the other runs follow in
the next 6. The CI run took 16 minutes in all: the build and the buffer's configuration about 1, the macro's spec
group 12.2, its faults group 3.5 (the model bench and the startup bench at three corners each, and the logic bench)
and the tests about 1. The run of commit 007c182 took 18 minutes (spec group 13.2, faults group 3.9).
`.ci/run` prints its own time in minutes as its last line.
