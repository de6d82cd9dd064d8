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

The sampler, DAC and comparator are simulated as schematics with estimated wire loads, and the reference buffer as
extracted from its drawn layout (Magic, capacitance only) in every bench. The circuit changed late on the day of the
last runs, so the figures below come from three kinds of run, named in each row:

- **run A**: `signoff run signoff/rodwakesar.toml` on a clean clone of commit 04514a5, 25 December 2026. Its sampler
  had the pd devices at the supply end of the PMOS-gate pull-ups only. It was stopped by hand during its faults
  group after the cc bench at ss had run 18 minutes in ngspice's transient fallback, so it gave no verdict.
- **sim**: `signoff sim signoff/rodwakesar.toml BENCH --corner C` on the final circuit (pd devices at the supply end
  of every pull-up of the sampler, keeper on the buffer's tail switch node), the same day.
- **refbuf run**: `signoff run signoff/refbuf.toml` on the final circuit, SIGNOFF PASS.

The whole sign-off of the final tree is the CI run of the landing, whose verdict and figures were not read here.
Rows marked (project) are the project's own budgets; the others are the specification's.

| Row | Figure | Limit | Run |
|---|---|---|---|
| dc_error_tt, dc_error: endpoint-fitted code error at 8 DC levels | 0.43 LSB at tt, 0.71 LSB at the worst corner (ff) | at most 1.5 LSB | run A |
| dc_error_mismatch: the same, mismatch samples 1 to 5 at tt | 0.00, 0.71, 1.14, stopped, 0.86 LSB | at most 1.5 LSB | sim of the sampler of run A; sample 4 stops in ngspice and is open |
| offset, untrimmed (not bound) | -1.10 LSB at tt, -2.90 to -0.27 LSB over the corners | none | run A |
| gain_error_pct (printed by the adc bench, not bound) | +0.31 % at tt | none | sim of the sampler of run A |
| resettle: REF error at each decision | 0.052 mV at the worst corner (ss) | at most 0.44 mV | run A |
| active_power at 250 kS/s, analog and controller | 270 uW at tt | at most 320 uW | run A |
| phase_margin of the buffer in the macro, worse of MSB trial and tracking | 74.9 deg at ss, 70.9 deg at ff | at least 60 deg | run A |
| phase_margin of the buffer alone under the macro's load (refbuf configuration) | 74.0, 75.6, 71.7 deg at tt, ss, ff | at least 60 deg | refbuf run |
| pole_q, closed form with the right-half-plane zero | 0.624 at tt, 0.561 at ss | 0.5 to 0.707 | sim (before the tail keeper) |
| bias_startup from PD falling | 171 ns at the worst corner (ss) | at most 500 ns | run A |
| noise, input-referred estimate | 134.3 uV at the worst corner (ff) | at most 160 uV | run A |
| comparator_noise (not bound) | 53.7 to 77.0 uV | none | run A |
| ready_clocks, conversion_clocks, track_clocks | 8, 16, 3 at every corner | 8, 16, 3 | run A |
| ref_at_ready | 0.0024 mV at the worst corner (ff) | at most 0.44 mV | run A |
| first_code against a later code | 0 LSB | at most 1 LSB | run A |
| ref_settle_stretch (stretch) | 0.45 us at the worst corner (ss) | at most 1 us | run A |
| VREF pin at wake-up and at power-down entry (printed by the wake bench) | 1.0 mV and 4.8 mV at tt | the plan's 10 mV | sim of the sampler of the merge, tt |
| pd_current, analog supply in power-down, worst of VIN at 0 V, mid-scale and 0.9 V | 198.2 nA at ff | at most 200 nA | sim |
| pd_floating | 0 at tt and ff | 0 | sim; at ss the final circuit was not run to the end |
| logic_leakage (not bound) | 895 nA at ff | none | sim |
| comparator_decision at 90 uV, worse sign (project) | 16.8 ns at the worst corner (ss) | at most 20 ns | run A |
| comparator_sign: wrong decisions (project) | 0 | 0 | run A |
| tracking_rise, tracking_fall after a full-scale step (project) | 0.033, 0.033 LSB at ss | at most 0.1 LSB | sim |
| sampling_bow: spread of the sampled input over the 8 levels (project) | 0.334 LSB at ff, missed | at most 0.3 LSB | sim; open |
| loop_operating_point, noise_operating_point: held state of the AC benches (project) | 6.1 mV at the worst corner (ff) | at most 10 mV | run A |
| refbuf: DRC, LVS, LU.b reach, wide-line space margins (project) | clean, match, 5.34 um, 1.56 um (Metal2 to 5) | clean, match, 20 um, 0 | refbuf run |

Not built yet, and on the list of open items: the behavioural model (model_agreement, sndr), the logic bench
(logic_bench, logic_reset) and the controller's OpenROAD flow (setup_slack, hold_slack, route_violations).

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

Two longer runs are make targets outside CI, with their configurations in `sweeps/`, and their results are kept in
`doc/crossings.rst`:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges that the three corners leave out |
| `make carries` | a staircase of inputs in quarter-LSB steps around codes 32, 64, 128, 256, 512 and 768 at tt and ss |

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: cgm_bias, refbuf, sampler, dac, comparator, and sar_analog, the analog top level |
| rtl/ | sar_ctrl.sv, the controller; sar_ctrl_cosim.sv wraps it in one input and one output vector for d_cosim |
| benches/ | ngspice decks and command benches, and benches/lib with the controller's boundary to the analog blocks |
| analysis/ | the project's measurements: endpoint fit, wake-up sequence, loop gain, floating nodes |
| scripts/ | the Cc script, the DAC array generator, synthesis and the netlist writer |
| signoff/ | the sign-off configurations (the macro and the drawn buffer), the locked limits and the list of open items |
| layout/ | the buffer's layout script, the rule measurements (LU.b, wide-line spacing) and the picture script |
| sweeps/ | configurations of the runs outside CI: crossings of the ranges and the sweep around the carries |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | the design review and the notes on design failures |

`circuits/dac.spice` is hand-written except for the unit array between its two marker comments, which
`scripts/gen_dac.py` writes. `benches/lib/ctrl_rtl.spice` and `ctrl_gates.spice` are written by
`scripts/gen_ctrl_boundary.py`. `make netlists` writes them again and fails if they differ from the committed files.

## CPU time

Core-minutes of one run of each bench at reltol 1e-4 on this machine's 8 cores (one ngspice thread a run). The adc,
power, loop, cc, noise, startup and comparator figures were taken before the drawn buffer went in; each bench now
takes about 10 s more for the buffer's LVS and extraction, done once a run.

| Bench | Runs in a whole sign-off | Core-minutes a run | Where the time goes |
|---|---|---|---|
| adc | 8: tt, 5 mismatch samples at tt, ss, ff | 10.4 at tt | 34.5 us of transient: the wake-up and eight conversions of 16 clocks each, with the controller's RTL in Icarus through d_cosim. About 58,500 time points, most of them at the edges of the clock, the DAC drivers and the comparator. The 1024 unit capacitors add 1025 nodes. |
| power | 1, at tt | 9.5 | The synthesised controller as 167 kit cells of transistors, over the wake-up and one conversion. |
| pd | 3 | 5 to 6 | Five transients: two from opposite rails for the floating check (30 us) and three from the rest state at VIN of 0 V, mid-scale and 0.9 V for the currents, with the synthesised controller on its cells. |
| wake | 3, and 3 more for the planted controller fault | about 4 | Wake-up, two conversions and power-down entry with the controller's RTL, at a 0.5 ns maximum step. |
| noise | 3 | 1.0 to 2.0 | .noise of the buffer and the comparator, and one short transient. |
| startup | 3, and 3 more for the planted circuit fault | 1.3 | 14 us of two copies of the analog top level. |
| track | 3 | about 3 | Five transients of the analog top level with the buffer and comparator. |
| sample | 3 | under 1 | One sampling event at each of the eight levels. |
| loop, cc | 3 each | 0.2 to 0.6 | AC analyses of the analog top level in two load states. |
| comparator | 3 | 0.2 | |
| refbuf configuration | 1 | about 1.5 | DRC (about 20 s), LVS and extraction, the loop bench at three corners, the rule measurements and the layout fault. |

The first landing's clean-clone CI took 30 minutes. Run A took over 40 minutes of wall time, with other simulations
running beside it, so it does not measure the CI time. Holding CI under 30 minutes with the new benches is open
(`signoff/pending`); `.ci/run` prints its own time in minutes as its last line.
