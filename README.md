# rodwakesar

rodwakesar is a 10-bit, 250 kS/s single-ended successive-approximation ADC hard macro on IHP SG13G2, for the
biopotential and optical-pulse channels of a wearable hub chip. It converts 0 to 0.9 V against a 0.9 V reference,
runs from a 4 MHz clock in 16 clocks a conversion, and is powered down between bursts with a defined wake-up of
exactly 8 clocks. The analog part is five hand-written SPICE blocks on sg13_lv devices, and the conversion control is
synthesisable SystemVerilog on sg13g2_stdcell.

```
VREF --10k-- vref (5 pF) --+--> refbuf: constant-gm bias, two-stage Miller op amp, Cc --> REF --+-- 10 pF decap
                           +-- switch REF to vref until ref_en rises                          +-- DAC drivers (d9..d0)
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

## Results

Every figure below comes from the schematic (transistor-level SPICE of every analog block with estimated wire
loads); no block is drawn yet. Each comes from the run named in its row, at the corners the row lists.

RESULTS_TABLE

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
| 0 (PD falls) | bias and amplifier released, REF held on VREF, VX divider off |
| 2 | ref_en rises, the buffer drives REF and the VX divider connects |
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
make convert     # builds the controller, converts the eight DC levels at the typical corner and prints the codes
make test        # installs the Python packages and runs the tests of the project's measurements
```

`make signoff` runs `signoff run signoff/rodwakesar.toml`, the whole sign-off at the typical, slow and fast corners.
The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is on the list of open items in `signoff/pending`. CI (`.ci/run`) builds everything from source, runs
the sign-off, prints `signoff/pending` and runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: cgm_bias, refbuf, sampler, dac, comparator, and sar_analog, the analog top level |
| rtl/ | sar_ctrl.sv, the controller; sar_ctrl_cosim.sv wraps it in one input and one output vector for d_cosim |
| benches/ | ngspice decks and command benches, and benches/lib with the controller's boundary to the analog blocks |
| analysis/ | the project's measurements: endpoint fit, wake-up sequence, loop gain, floating nodes |
| scripts/ | the Cc script, the DAC array generator, synthesis and the netlist writer |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | the design review and the notes on design failures |

`circuits/dac.spice` is hand-written except for the unit array between its two marker comments, which
`scripts/gen_dac.py` writes. `benches/lib/ctrl_rtl.spice` and `ctrl_gates.spice` are written by
`scripts/gen_ctrl_boundary.py`. `make netlists` writes them again and fails if they differ from the committed files.

## CPU time

CPU_TABLE
