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

Every figure below comes from the schematic (transistor-level SPICE of every analog block with estimated wire
loads); no block is drawn yet. Each comes from the run named in its row, at the corners the row lists.

Runs: **whole run** is `signoff run signoff/rodwakesar.toml` of 25 December 2026; **sim B** is
`signoff sim signoff/rodwakesar.toml B --corner C` at each corner C, run the same day after the fixes in the
failure notes on the AC benches' operating points and on the power bench. Rows marked (project) are the
project's own block budgets; the others are the specification's.

| Row | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C | Limit | Run |
|---|---|---|---|---|---|
| dc_error_tt, dc_error: endpoint-fitted code error at 8 DC levels | 0.86 LSB | 0.57 LSB | 1.29 LSB | at most 1.5 LSB | whole run |
| dc_error_mismatch: the same, mismatch samples 1 to 5 at tt | 0.71, 0.43, 1.00, stopped, 0.86 LSB | | | at most 1.5 LSB | whole run; sample 4 stopped in ngspice and is open |
| offset, untrimmed (not bound) | -0.10 LSB | -0.31 LSB | -0.86 LSB | none | whole run |
| resettle: REF error at each decision | 0.0012 mV | 0.064 mV | 0.0033 mV | at most 0.44 mV | whole run |
| active_power at 250 kS/s, analog and controller | 280.3 uW | | | at most 320 uW | sim power |
| phase_margin of the buffer, worse of MSB trial and tracking | 74.2 deg | 75.9 deg | 71.9 deg | at least 60 deg | sim loop |
| pole_q, closed form with the right-half-plane zero | 0.583 | 0.546 | 0.662 | 0.5 to 0.707 | sim cc |
| bias_startup from PD falling (on the supply ramp the bias is up before the ramp ends: 0 ns) | 74.9 ns | 73.5 ns | 82.8 ns | at most 500 ns | whole run |
| noise, input-referred estimate | 123.7 uV | 114.2 uV | 136.6 uV | at most 160 uV | sim noise |
| comparator_noise (not bound) | 63.8 uV | 53.7 uV | 77.0 uV | none | sim noise |
| ready_clocks | 8 | 8 | 8 | 8 | whole run |
| ref_at_ready | 0.0002 mV | 0.0008 mV | 0.0021 mV | at most 0.44 mV | whole run |
| first_code against a later code | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB | whole run |
| conversion_clocks, track_clocks | 16, 3 | 16, 3 | 16, 3 | 16, 3 | whole run |
| ref_settle_stretch (stretch) | 0.53 us | 0.58 us | 0.44 us | at most 1 us | whole run |
| pd_current, analog supply in power-down | | | 213.2 nA, missed | at most 200 nA | whole run |
| pd_floating | 0 | 0 | 0 | 0 | whole run |
| logic_leakage (not bound) | | | 895 nA | none | whole run |
| comparator_decision at 90 uV, worse sign (project) | 10.9 ns | 16.8 ns | 7.9 ns | at most 20 ns | whole run |
| comparator_sign: wrong decisions (project) | 0 | 0 | 0 | 0 | whole run |
| tracking_rise, tracking_fall after a full-scale step (project) | 0.006, 0.006 LSB | 0.026, 0.027 LSB | 0.0015, 0.0015 LSB | at most 0.1 LSB | whole run |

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

Core-minutes of one run of each bench at reltol 1e-4, on this machine's 8-core AMD EPYC (one ngspice thread a run,
`time signoff sim ... --corner C` for adc and power, the other figures from the same kind of run or from the run
folders of the whole run). A whole sign-off makes 33 runs of benches and 6 more for the two planted faults.

| Bench | Runs in a whole sign-off | Core-minutes a run | Where the time goes |
|---|---|---|---|
| adc | 8: tt, 5 mismatch samples at tt, ss, ff | 10.4 at tt | 34.5 us of transient: the wake-up and eight conversions of 16 clocks each, with the controller's RTL in Icarus through d_cosim. About 58,000 time points, most of them at the edges of the clock, the DAC drivers and the comparator. Each of the 1024 unit capacitors is the kit's cap_cmim with its 55 mOhm series resistor, so the array adds 1025 nodes. Under the 15-minute bound. |
| power | 1, at tt | 9.5 | The synthesised controller as 167 kit cells of transistors: a 6.5 us run with it took 552 s, against 96 s for the same run with the RTL controller. One conversion after the wake-up is simulated. |
| pd | 3 | 5 | Two transients of power-down from opposite starting states, with the synthesised controller on its cells. |
| wake | 3, and 3 more for the planted controller fault | 3.5 | 10.4 us with the controller's RTL: wake-up and two conversions. |
| noise | 3 | 1.0 to 2.0 | .noise of the buffer and the comparator, and one short transient for the comparator's integration time. |
| startup | 3, and 3 more for the planted circuit fault | 1.3 | 14 us of two copies of the analog top level. |
| track | 3 | 0.5 | |
| loop, cc | 3 each | 0.2 to 0.6 | AC analyses of the analog top level in two load states. |
| comparator | 3 | 0.2 | |

That is about 145 core-minutes in all, so the sign-off is bounded by its longest chain of runs rather than by the
sum: the eight adc runs start first, and the power run starts when the first of them ends. `.ci/run` prints its own
time in minutes as its last line.
