# rodwakesar datasheet

rodwakesar is a 10-bit, 250 kS/s single-ended successive-approximation ADC hard macro on IHP SG13G2. It converts
0 to 0.9 V against a 0.9 V reference, takes 16 cycles of a 4 MHz clock for each conversion and can be powered down
between bursts of conversions. After power-down is released, READY rises exactly 8 clocks later and the first code
after it is valid.

The input is sampled on the bottom plates of a binary-weighted capacitor array of 1024 unit capacitors (about
8 pF), whose top plate X is reset to VX, two thirds of the buffered reference, while the input is tracked. A second
node Y is reset to VX by a matched switch at the same instant and holds that level, so a StrongARM comparator
compares X with Y once a bit cycle. An on-chip two-stage Miller amplifier buffers VREF onto the internal node REF,
which carries 10 pF of decoupling and drives the array's bottom plates. A synthesised controller on sg13g2_stdcell
runs the wake-up count, the conversion sequence and the SAR register.

## Block diagram

```
VREF --10k--> vref (5 pF) --> reference buffer --> REF (10 pF) --> bit drivers d9..d0
                    |                               |
                    +-- 180 kOhm to REF in PD       +--> VX divider, 2/3 REF, on with ref_en

VIN --5k--> track switches (trk) --> bottom plates --> 1024 unit capacitors --> X --> comparator (+)
            X and Y reset switches to VX, opened first ----------------------> Y --> comparator (-) --> dec

CLK, START, PD --> sar_ctrl --> trk, d[9:0], cmp_clk, ref_en
                   sar_ctrl --> CODE[9:0], DONE, READY       (dec --> sar_ctrl)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic supply, from the same supply voltage as VDDA within 20 mV, because the controller drives analog gates without level shifters |
| VIN | analog input | 0 to 0.9 V from a source of 5 kOhm |
| VREF | analog input | 0.9 V from a source of 10 kOhm. The pin sees one gate and a 5 pF filter capacitor, and in power-down also REF through about 180 kOhm. |
| CLK | input | 4 MHz, 50 % duty cycle |
| START | input | synchronous to CLK. A conversion starts at a rising edge at which START and READY are high and no conversion runs. Conversions run back to back while START stays high. |
| PD | input | asynchronous power-down, active high. It also resets the controller and must be high while the supplies ramp. |
| CODE[9:0] | output | straight binary, 0 V gives code 0, updated once a conversion |
| DONE | output | high for one clock when CODE is updated |
| READY | output | rises at the 8th rising CLK edge after PD falls. An edge less than 0.5 ns after PD falls is not counted. |

## Operation

### Conversion

A conversion takes 16 clocks, numbered from the rising edge at which START is seen. The input is tracked for 3
clocks and sampled at edge 3, where trk falls. The X and Y reset switches open first, then the track switches,
and the array is then driven to the first trial code (512). The comparator decides at each of the next ten falling
edges, and each decision is registered at the following rising edge, which also sets the next trial. CODE is loaded
and DONE is asserted at edge 14, and tracking resumes at edge 16. Between conversions trk stays high, so the input
is tracked while the macro is idle. The internal signals trk and cmp_clk are shown for reference.

```
edge     0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  16
CLK      --__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__
START    --------------------------------------------------------------------
trk      ------------____________________________________________________----
cmp_clk  ______________--__--__--__--__--__--__--__--__--__--________________
DONE     ________________________________________________________----________
CODE     ========================================================X===========
```

Each bit cycle gives REF the first half of the cycle to resettle after the array switches, and the comparator the
second half. Tracking lasts 750 ns, the time in which the bottom plates must follow a full-scale step through the
5 kOhm source to within 0.1 LSB.

### Power-down and wake-up

While PD is high every bias is off, the comparator is forced to its reset state, and the sampler holds its nodes at
defined levels: the bottom plates rest at VIN, and X, Y and VX rest at REF, which is held on the VREF pin through
about 180 kOhm of rhigh (131 squares of 1360 Ohm at the typical corner). The controller stays powered, so its
leakage adds to the logic supply current.

| Rising CLK edge after PD falls | Event |
|---|---|
| 0 (PD falls) | the bias and the buffer's input stage start, while the output stage stays off and REF stays on VREF |
| 2 | ref_en rises, the hold of REF opens, the buffer's output stage is released and the VX divider is connected |
| 8 | READY rises, and START is accepted from the next edge |

The wake-up figures of this datasheet come from the wake bench, which starts from a power-down in which REF has
reached VREF and lets PD fall 1 ns before a rising CLK edge. ref_en waits for the second rising CLK edge, so when
PD falls just after an edge, REF settles up to one clock period (0.25 us) later than these figures. After the
supplies ramp, REF charges toward VREF only through the hold, about 180 kOhm into about 30 pF (the 10 pF decap, the
buffer's 3.7 pF Miller capacitor, and X and Y at about 8.5 and 8 pF through the reset switches' PMOS halves), a
time constant of about 5.5 us at the typical corner (by hand from the drawn sizes and the kit's sheet resistance
and capacitance per area, not from a run), so a wake-up soon after the ramp starts from lower levels,
takes longer to settle and kicks the VREF pin harder; X and Y lag further there, because those PMOS halves conduct
weakly while REF is low.

The figure shows a wake-up at the typical corner. PD falls 1 ns before a rising edge, so ref_en rises 0.25 us
later and READY 1.75 us later. REF dips when ref_en rises and is back within 0.44 mV 0.37 us after PD falls, long
before READY. The next dip of REF, after READY, is the first trial of the first conversion.

![Wake-up of REF and READY, tt_1p20V_27C](plots/wake.png)

*Wake-up at tt_1p20V_27C from the wake bench, run W. Top: REF. Middle: REF against its value at the second sampling
instant, with the 0.44 mV band. Bottom: PD, READY and trk. Drawn by doc/plots/wake.py (`make plots`).*

## Electrical characteristics

Typ is the typical corner, tt_1p20V_27C. Min and Max are the extremes over the three corners, of which the slow
corner ss_1p08V_0C and the fast corner ff_1p32V_70C are also listed alone. Every figure comes with its source
and its run, both explained below the table. VREF is 0.9 V through 10 kOhm, VIN is driven through 5 kOhm, and CLK
runs at 4 MHz in every run. One LSB is 0.879 mV.

| Parameter | Min | Typ | Max | ss_1p08V_0C | ff_1p32V_70C | Unit | Source, run |
|---|---|---|---|---|---|---|---|
| Resolution | | 10 | | 10 | 10 | bit | D |
| Conversion rate, 16 clocks of 4 MHz | | 250 | | 250 | 250 | kS/s | D; 16 clocks measured, X, CI |
| Input range, 0 to VREF | 0 | | 0.9 | | | V | D |
| Endpoint error, 8 DC levels | 0.43 | 0.71 | 1.14 | 0.43 | 1.14 | LSB | X, CI |
| DNL at the major carries (32 to 768), in steps of 0.25 LSB | -0.25 | -0.25 to 0.00 | +0.25 | -0.25 to +0.25 | not swept | LSB | X, A and B |
| Offset, untrimmed | -0.31 | -0.14 | +1.10 | -0.31 | +1.10 | LSB | X, CI |
| Gain error | -0.31 | +0.42 | +0.94 | +0.94 | -0.31 | % FS | X, CI |
| SNDR, -1 dBFS, coherent sine of 4096 samples | 58.43 | 59.30 | 59.46 | 59.46 | 58.43 | dB | M, MT |
| ENOB | 9.41 | 9.56 | 9.59 | 9.59 | 9.41 | bit | M, MT |
| SFDR | 63.8 | 66.1 | 66.9 | 66.9 | 63.8 | dB | M, MT |
| THD, harmonics 2 to 9 | -66.1 | -65.8 | -63.4 | -66.1 | -63.4 | dB | M, MT |
| DNL with the model's mismatch draw, largest magnitude | 0.07 | 0.09 | 0.14 | 0.07 | 0.14 | LSB | M, MT |
| INL with the model's mismatch draw, largest magnitude | 0.20 | 0.30 | 0.60 | 0.20 | 0.60 | LSB | M, MT |
| Model codes against transistor codes at the 8 DC levels, largest difference | 1 | 1 | 1 | 1 | 1 | LSB | M and X, CI |
| SNDR of 48 conversions on transistors, -1 dBFS | 60.21 | 61.67 | 61.67 | stopped | 60.21 | dB | X, S48c |
| ENOB of 48 conversions on transistors | 9.71 | 9.95 | 9.95 | stopped | 9.71 | bit | X, S48c |
| SFDR of 48 conversions on transistors | 65.4 | 69.7 | 69.7 | stopped | 65.4 | dB | X, S48c |
| THD of 48 conversions on transistors, harmonics 2 to 5 | -69.7 | -69.7 | -64.0 | stopped | -64.0 | dB | X, S48c |
| Input-referred noise, estimate | 110.9 | 120.9 | 134.3 | 110.9 | 134.3 | uV rms | X, CI |
| Comparator input noise, estimate | 53.7 | 63.8 | 77.0 | 53.7 | 77.0 | uV rms | S, CI |
| Active power, analog and controller, 250 kS/s | 193.8 | 271.4 | 388.9 | 193.8 | 388.9 | uW | X, CI at tt, P2 at ss, P at ff |
| Active power of the analog supply alone | 190.4 | 267.3 | 379.0 | 190.4 | 379.0 | uW | X, P, P2 |
| Energy per conversion | 0.78 | 1.09 | 1.56 | 0.78 | 1.56 | nJ | from active power |
| Walden figure of merit, P / (2^ENOB fs), with the model's ENOB | 1.01 | 1.44 | 2.28 | 1.01 | 2.28 | pJ/step | from active power (X) and the ENOB above (M) |
| Walden figure of merit with the ENOB of 48 conversions on transistors | 1.10 | 1.10 | 1.86 | stopped | 1.86 | pJ/step | from active power (CI at tt, P at ff) and the ENOB of run S48c |
| Analog supply current in power-down, worst of VIN = 0, 0.45 and 0.9 V | 0.7 | 5.4 | 148.1 | 0.7 | 148.1 | nA | X, CI |
| Logic supply leakage in power-down | 3.4 | 29.8 | 897 | 3.4 | 897 | nA | X, CI |
| Wake-up time, PD falling to READY | 1.75 | | 2.0 | | | us | D; 8 clocks measured, X, CI |
| Bias start-up, PD falling | 156 | 156 | 173 | 173 | 162 | ns | X, CI |
| REF settled within 0.44 mV, from PD falling, after a power-down in which REF has reached VREF, PD falling 1 ns before a rising CLK edge | 0.36 | 0.37 | 0.46 | 0.46 | 0.36 | us | X, CI |
| REF error when READY rises | 0.0004 | 0.0004 | 0.0062 | 0.0006 | 0.0062 | mV | X, CI |
| REF error at each comparator decision | 0.0009 | 0.0020 | 0.0520 | 0.0520 | 0.0009 | mV | X, CI |
| VREF pin excursion at wake-up, after a power-down in which REF has reached VREF, PD falling 1 ns before a rising CLK edge | 0.94 | 1.10 | 1.28 | 0.94 | 1.28 | mV | X, CI |
| VREF pin excursion at power-down entry | 3.18 | 4.59 | 6.64 | 3.18 | 6.64 | mV | X, CI |
| Tracking error 750 ns after a full-scale step, worse of rising and falling | 0.0017 | 0.0078 | 0.039 | 0.039 | 0.0017 | LSB | X, CI |
| Reference buffer phase margin in the macro, worse of MSB trial and tracking | 71.0 | 73.3 | 75.0 | 75.0 | 71.0 | deg | X, CI |
| Reference buffer unity-gain frequency, MSB trial | 6.03 | 8.03 | 11.22 | 6.03 | 11.22 | MHz | X, L |
| Reference buffer pole Q, closed form with the right-half-plane zero | 0.556 | 0.621 | 0.672 | 0.556 | 0.672 | | X, CI |
| Reference buffer Q fitted to REF's recovery after a DAC switch, as the model takes it | 1.22 | 1.22 | 1.25 | 1.25 | 1.23 | | X, CI (model bench) |
| Comparator decision time at 90 uV, worse sign | 8.0 | 10.9 | 16.8 | 16.8 | 8.0 | ns | S, CI |

Sources:

| Source | Meaning |
|---|---|
| D | by design: the controller's clock counts and the array's bits, and the clock period |
| X | transistors in ngspice, with the reference buffer extracted from its layout (Magic, capacitance only) and the sampler, array and comparator as schematics with junction areas and estimated wire loads |
| S | the comparator's schematic alone, with junction areas and estimated wire loads |
| M | the behavioural model, with mismatch where the row says so |

Runs:

| Run | What was run |
|---|---|
| CI | `.ci/run` on a clean clone of commit 7a07174, 26 December 2026, the run of the results in the project's README (section Results); the run of fd8eff6 gave the same figures |
| MT | `signoff sim signoff/rodwakesar.toml model --corner C` at each corner on commit c348b58, 26 December 2026 (the sampler reworked for the fast corner, the model bench's operating points mended, the threshold at five DAC states to 25 uV), three runs at a time; it gives the M rows |
| A, B | runs A and B of the carry sweep on commits 409c30a and 918b2fe, given in Crossings of the ranges and the sweep around the carries (section Sweep around the carries) |
| L | `signoff sim signoff/rodwakesar.toml loop --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C` on a clone of commit 67b93dd, 26 December 2026, an earlier circuit; its phase margins equalled those of the CI run of commit 669a2fd |
| W | `signoff sim signoff/rodwakesar.toml wake --corner tt_1p20V_27C` on the same clone; its figures equalled those of the CI run of commit 669a2fd |
| P | `signoff sim signoff/rodwakesar.toml power --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C` on the same clone; its total at tt equalled that of the CI run of commit 669a2fd, and at ss it stopped (see below) |
| P2 | the ss deck of run P, run by hand in ngspice without the deck's reltol of 1e-3, so at the sign-off's 1e-4 |
| S | `make sine` (`signoff sim sweeps/sine.toml sine`) on commit 3c88ead, 26 December 2026, 30 minutes of CPU |
| S48 | `signoff sim sweeps/sine.toml sine48` on commit 88210dd, 26 December 2026, at tt_1p20V_27C, 41 minutes of CPU |
| S48ss | `signoff sim sweeps/sine.toml sine48 --corner ss_1p08V_0C` on commit 30cd28f, 26 December 2026, 41 minutes of CPU |
| S48ff | `signoff sim build/sine_ff.toml sine48 --corner ff_1p32V_70C -j 1` on commit b4edd3d, 26 December 2026, with build/sine_ff.toml the sine configuration with the fast corner added (the fast corner is in sweeps/sine.toml since), about 45 minutes on a shared machine |
| S48tt | `signoff sim sweeps/sine.toml sine48 --corner tt_1p20V_27C -j 1` on the circuit of commit b4edd3d: stopped by ngspice at 28.883 us (failure note on the 48-conversion sine at tt) |
| S48c | `signoff sim sweeps/sine.toml sine48 --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C -j 3` (the runs of `make sine48`) on commit b5dd239 (the circuit of the sampler's rework), 26 December 2026, about 35 minutes a corner beside other runs |

The noise figures are estimates, because ngspice's devices make no noise in a transient. They add the .noise
output of the buffer and of the comparator to the kT/C noise of the array and of Y. The 0.9 V input range is the
ideal one. The measured range follows from it through the offset and gain error above.

The power bench covers one conversion of the back-to-back stream at code 682, with the controller synthesised on
the kit's cells. At ss_1p08V_0C and the deck's reltol of 1e-3 (run P) ngspice stopped with "Timestep too small" at
3.63 us on node vref, so the ss figures come from the same deck at reltol 1e-4 (run P2), 8.4 minutes of CPU. The
specification binds active power at the typical corner only.

The model rows come from the behavioural model (model/), run by the model bench at each corner. The bench first
simulates the blocks at that corner: the comparator's offset and its noise from .noise, the noise of REF, the
plate capacitances and the capacitance of Y from an AC analysis, and a conversion on the analog top level, from
which it fits Q and w0 of REF's recovery after a DAC switch and reads the total capacitance of X, the drift of X
against Y and the tracking memory. Sixteen sampling events on the analog top level give the sampled input's error and
its lag behind a moving input at the eight dc levels of the adc bench: the input ramps through each level at 2e5 V/s,
rising and then falling, as trk falls, and X - Y is read once the DAC has settled at the level's code. The comparator
alone, its inputs floating on the capacitances of X and Y, gives the change of X - Y that one strobe leaves at eight
values of X - Y, which comes from the input pair's gate current while it evaluates.

The comparator's threshold is measured on the analog top level, where X keeps its real impedance. For each of five
DAC states (codes 0, 512, 768, 896 and 1023) the bench samples an input that leaves X near Y once the DAC has moved,
then strobes the comparator through cmp_clk at the bit period, six or seven times. Between strobes a source moves X
through one unit capacitor, up after a kept bit and down after a dropped one, by steps that halve down to 25 uV. The
threshold is the midpoint between the highest X - Y that kept its bit and the lowest that dropped it, read 2 ns
before each strobe. The model takes the threshold with no plate on REF as the comparator's offset, and the rise above
it as a table over the share of the array's capacitance on REF, interpolated linearly between the measured states.

The model then converts a coherent -1 dBFS sine of 4096 samples (1999 cycles) with the sine's slope at each sample,
kT/C noise of X and Y, comparator and REF noise at each decision, and a seeded draw of the kit's unit mismatch on the
plates, and a ramp of 64 samples a code for DNL and INL with the same draw. The specification binds SNDR on the model
at 58 dB at the worst corner.

| Model bench, run MT | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C |
|---|---|---|---|
| sampled error, endpoint-fitted spread over the eight levels | 0.040 LSB | 0.061 LSB | 0.123 LSB |
| lag of the sampled input, mean and spread over the levels | 47.6 ns, 1.49 ns | 55.5 ns, 1.53 ns | 43.4 ns, 1.78 ns |
| change of X - Y from a strobe with X - Y at 0.45 V, against 0 V | -55 uV | -11 uV | -307 uV |
| comparator threshold at X, no plate on REF (code 0) | 0.110 mV | 0.088 mV | 0.145 mV |
| comparator threshold, the MSB alone on REF (code 512) | 0.285 mV | 0.199 mV | 0.368 mV |
| comparator threshold, code 768 | 0.477 mV | 0.343 mV | 0.590 mV |
| comparator threshold, code 896 | 0.609 mV | 0.442 mV | 0.747 mV |
| comparator threshold, every bit on REF (code 1023) | 0.781 mV | 0.541 mV | 0.985 mV |
| widest bracket of the five thresholds | 29 uV | 30 uV | 35 uV |
| SNDR of the 4096 samples | 59.30 dB | 59.46 dB | 58.43 dB |

The sampled error and the strobe loss put a bow into the codes below mid-scale. The threshold rises by 0.45 to 0.84
mV from no plate on REF to every plate, most of it in the upper half of the share, because at the speed of the
comparator's kick REF is not ground. It bends the transfer curve further. On the circuit before the sampler's rework
(model bench of commit 803a27a) the SNDR at ff_1p32V_70C read 57.93 dB, below the specification's 58 dB, with a
sampled error of 0.337 LSB there (failure note on SNDR with the threshold's rise); the reworked sampler's smaller
bow brings it to 58.43 dB, 0.43 dB above the limit. The lag's spread adds distortion that grows with the input's
frequency. On the circuit before the sampler's rework, at ss_1p08V_0C the sample bench, with the input held still,
read a spread of 0.152 LSB (CI run of commit 669a2fd) where the mean of the rising and falling events read 0.100 LSB
(model bench of commit 803a27a). The difference is the part of the sampled error that grows with the square of the
input's slope, which a rising and a falling event share. It is 0.09 LSB at code 580 and 0.03 LSB at code 443 at 2e5
V/s, and it moves the model's SNDR at ss by about 0.1 dB (failure note on the model's sampled error and strobe
loss). The adc bench runs the model at its eight levels with parameters read from the same run and mismatch sample,
and one sampled offset for every level, and the largest difference of codes is 1 LSB at every corner and at most 1
LSB in the three mismatch samples that finish (run CI).

### The model's spectrum and linearity

![Output spectrum of the model](plots/model_spectrum.png)

*Spectrum of the model's 4096 codes of a -1 dBFS sine at tt_1p20V_27C, from the model bench in run MT. Drawn by
doc/plots/spectrum.py (`make model_plots`).*

![DNL and INL of the model with mismatch](plots/model_linearity.png)

*DNL and INL of the model with its seeded draw of the unit mismatch at tt_1p20V_27C, from a ramp of 64 samples a
code without noise, model bench in run MT. Drawn by doc/plots/linearity.py (`make model_plots`).*

### SNDR on transistors

The sine bench converts a coherent -1 dBFS sine (401.1 mV amplitude around 0.45 V) on the same circuit and
controller as the adc bench, after the same wake-up, and computes SNDR, ENOB, SFDR and THD from an FFT of the codes
without a window. The input is a continuous sine, so the sampler tracks a moving input. `make sine` converts 7
cycles in 32 conversions (54.6875 kHz) at tt_1p20V_27C, and `make sine48` converts 11 cycles in 48 (57.2917 kHz) at
the three corners. Both are kept out of the sign-off because of their run time, and their figures stand beside the
model's SNDR on the same samples, the model bench's sine48_sndr_db at the same corner.

| 48 conversions, 11 cycles | SNDR | ENOB | SFDR | THD | Run | Model, same samples | Run |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 61.67 dB | 9.95 bit | 69.68 dB | -69.66 dB | S48c | 62.22 dB | MT |
| ss_1p08V_0C | stopped at 84.64 us | | | | S48c | 60.92 dB | MT |
| ff_1p32V_70C | 60.21 dB | 9.71 bit | 65.37 dB | -64.03 dB | S48c | 61.04 dB | MT |

The model's column converts the same sine, sampled where trk falls in each conversion of the sine bench (1.4 ns after
the clock edge), with the parameters of the model bench at that corner, the plates as measured and no noise, because
the transistor run has no mismatch and ngspice's devices make no noise in a transient. The model reads 0.55 dB above
the transistors at tt and 0.83 dB at ff; 5 of the 48 codes differ at tt and 2 at ff, each by one. With the
threshold at four DAC states (0, 512, 511 and 1023) in place of five the model read 61.54 dB at ff, 1.33 dB above,
with 5 codes apart (failure note on SNDR with the threshold's rise). At ss_1p08V_0C the record stopped in ngspice with "Timestep too
small" at 84.64 us, 12.3 ns after the seventh strobe of the 21st conversion: the stop of the failure note on the
retried step that starts from a rejected solution, which no change of the circuit was found to remove. The 48
conversions at ss on an earlier circuit (run S48ss) read 61.42 dB.

A short record resolves SNDR only roughly, because its quantisation error depends on where the samples fall on the
sine. An ideal 10-bit quantiser on the 48-conversion record gives 60.61 to 61.94 dB over 720 phases of the sine, as
the sine bench's tests compute it, and 60.2 to 62.7 dB at one phase as its offset moves by half an LSB either way,
against 60.96 dB for a long record at -1 dBFS.

Earlier records were made on earlier circuits at trtol 1, before the adc bench moved to trtol 3.

| Record | SNDR | ENOB | SFDR | THD | Ideal 10-bit quantiser, over the sine's phase | Run | Model, same samples (CI run of commit 669a2fd) |
|---|---|---|---|---|---|---|---|
| 32 conversions, 7 cycles, tt_1p20V_27C | 60.34 dB | 9.73 bit | 66.59 dB | -65.37 dB | 59.32 to 64.29 dB | S | 60.60 dB |
| 48 conversions, 11 cycles, tt_1p20V_27C | 59.45 dB | 9.58 bit | 65.48 dB | -64.62 dB | 60.61 to 61.94 dB | S48 | 60.55 dB |
| 48 conversions, 11 cycles, ss_1p08V_0C | 61.42 dB | 9.91 bit | 70.02 dB | -67.85 dB | 60.61 to 61.94 dB | S48ss | 60.10 dB |
| 48 conversions, 11 cycles, ff_1p32V_70C, before the sampler's rework, at trtol 3 | 57.73 dB | 9.30 bit | 61.81 dB | -60.85 dB | 60.61 to 61.94 dB | S48ff | 58.28 dB (model bench of commit f5bf5df) |
| 48 conversions, 11 cycles, tt_1p20V_27C, before the sampler's rework, at trtol 3 | stopped at 28.883 us | | | | | S48tt | |

In the CI run of commit 669a2fd the model converted these records with its noise and mismatch draw, at the clock edge and without the
sampled error or the strobe loss.

![Output spectrum of 48 conversions on transistors](plots/sine48_spectrum.png)

*Spectrum of the 48 transistor codes of run S48c at tt_1p20V_27C. Drawn by doc/plots/spectrum.py (`make plots`),
which also draws the 32 codes of run S into doc/plots/sine_spectrum.png.*

## Reference buffer

The buffer is a two-stage Miller amplifier in unity gain, with an NMOS input pair and its compensation capacitor
chosen from the closed-form pole Q with the right-half-plane zero kept. Its loop gain is measured in the macro with
Middlebrook's double injection between REF and the feedback input, in two load states: the MSB trial, with the
array's MSB on REF, and tracking, with every bit driver floating.

![Loop gain of the reference buffer](plots/loop_gain.png)

*Loop gain of the extracted buffer at the three corners, run L. Solid: MSB trial. Dashed: tracking. Drawn by
doc/plots/loop.py (`make plots`).*

![Layout of the reference buffer](refbuf_layout.png)

*Layout of the reference buffer with its bias, Cc and the VREF filter, 239.8 um by 58.9 um. Drawn by
layout/picture.py (`make layout_picture`).*

## Plots

`make plots` redraws the loop gain, the wake-up and the two transistor spectra from the run folders that the
commands above leave under build/signoff/, and the layout picture from build/layout/refbuf.gds. `make model_plots`
draws the model's output spectrum and its DNL and INL with mismatch from the model bench's run folder
(MODEL_RUN), and fails while that folder holds no output. The model's spectrum is read from a file in the sine
bench's format, a line `cycles = N` followed by one code a line. DNL and INL are read from a file of three columns
(code, DNL in LSB, INL in LSB) with one row a code, in which lines starting with # are comments.
