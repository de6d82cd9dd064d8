# The model missed the sampled input's bow and lag, the comparator's draw on X and its threshold's rise

## Seen
At ff_1p32V_70C the sine bench's 48 conversions on transistors read an SNDR of 57.73 dB, while the model bench gave
60.34 dB for the same samples and 60.16 dB for its long record. A three-parameter sine fit of the transistor codes left
a bow, with the second harmonic at -61.8 dBc and the inputs just below mid-scale up to 0.56 LSB low. The model took one
sampling offset for every input level (design review, repairs after the first landing, row 33).

## Cause
X - Y before each of the 480 strobes of the transistor run was fitted with the charge equation of the adc bench,
one sampled offset a conversion, and set against the model. Three effects were missing.

1. The sampled input's error depends on the input: the sampling bow that the sample bench holds as a project row
   (0.34 LSB at ff). A moving input is also sampled late, by a lag that changes with the input, because the track
   switches' resistance and junctions do. At ff the lag is 44.0 ns near 0 V and 45.6 ns near 0.65 V. At the
   1.44e5 V/s of the 48-conversion sine that spread is 0.25 LSB, and at the 3.07e5 V/s of the model's 4096-sample
   sine it is 0.55 LSB. The mean of a rising and a falling ramp through a level gives its dc error to within
   0.01 LSB, and the lag is the same at 1.4e5 and 2e5 V/s to within 0.03 ns.
2. The comparator's input pair draws gate current from X while it evaluates, and the current grows steeply with the
   level of X (1.6 nA at VX and 21 nA at VX + 0.4 V at ff, 1.32 V, 70 C). In a conversion of a low input, X sits up
   to 0.42 V above VX in the first trials, and each of those strobes takes up to 240 uV off X - Y. The code then comes
   out high. At the end of short conversion decks at the eight dc levels the endpoint-fitted error was 0.54 LSB, against
   0.34 LSB for the same levels without strobes, and the difference lies below mid-scale with a step at code 512,
   where the first trial changes side. The failure note on the bow at ff left this part unexplained, and its estimate
   of the comparator's gate current did not count the evaluation phase.
3. The comparator's threshold rises with the share of the array on REF. Its kick reaches X through the array, and at
   the speed of the kick REF is not ground. The 149 decisions taken within 2 mV of the threshold agree with one
   threshold, to within 52 uV, only if it rises by 0.76 mV at X from no plates to all plates on REF. This acts
   almost as a gain error of 0.9 LSB at full scale, so it barely changes the long record, but on 48 samples it
   decides which codes land on either side of a transition.

Two settings of the model bench also differed from the transistor run. The sine bench's trk falls 1.45 ns after the
clock edge (the controller's co-simulation, its bridges and its output buffer), while the model sampled at the edge.
The model's short records also drew noise and a mismatch of the plates, and the transistor run has neither.

A record of 48 samples resolves SNDR only coarsely. An offset of 0.5 LSB alone moves an ideal quantiser on the
same sine from 60.2 to 62.7 dB, so the model's codes must match the transistors' codes almost one for one to agree
within 1 dB.

## Fix
The model takes the first two effects at its corner, from block simulations of the model bench.

| Term | Block simulation | Model |
|---|---|---|
| sampled error and lag | the analog top level, 16 sampling events: the input ramps through each of the eight dc levels at +2e5 and -2e5 V/s as trk falls, the DAC waits at the level's code, X - Y and REF are read 100 ns later | sampled = vin + error(vin) - lag(vin) slope, with the sine's slope at each sample |
| strobe loss | the comparator alone, its inputs floating on the measured capacitances of X and Y, one strobe at eight values of X - Y from -0.45 to 0.45 V | after each decision, X - Y changes by the loss at its level less the loss at X = Y, which the drift already holds |

The short records of the sine bench are now converted without noise and with the plates as measured, at the instant
where trk falls in the sine bench (TRK_DELAY, 1.4 ns after the clock edge). A table of 16 levels in place of 8 moved
the model's SNDR at ff by 0.03 dB and its error curve by at most 0.025 LSB, so eight levels are kept. Note that at
ss_1p08V_0C the mean of the rising and falling events reads an endpoint-fitted spread of 0.100 LSB, where events with
the input held still read 0.154 LSB, as the sample bench does (0.152 LSB). The difference is a dip of 0.06 LSB at code
580 that only the still input shows.

| Figure, ff_1p32V_70C unless named | Before | After |
|---|---|---|
| model bench: sndr_db, 4096 samples | 60.159 | 58.549 |
| model bench: thd_db | -80.36 | -63.52 |
| model bench: sine48_sndr_db, the transistors' 48 samples | 60.342 | 59.509 |
| sine bench, 48 conversions on transistors | 57.731 | 57.731 |
| model bench: sndr_db at tt_1p20V_27C | 60.477 | 59.720 |
| model bench: sndr_db at ss_1p08V_0C | | 60.083 |

## Since
The threshold's rise is now measured by the model bench and taken by the model. A threshold deck samples an input on
the analog top level with the DAC waiting at each of four codes (0, 512, 511 and 1023), so that X lands near Y, and
strobes the comparator through cmp_clk at the bit period, five or six times. Between strobes a source steps X through
one unit capacitor, up after a kept bit and down after a dropped one, by steps that halve from 0.4 mV (0.8 mV in the
first state), and each state starts where the earlier ones point. The threshold is the midpoint between the highest
X - Y read 2 ns before a strobe that kept its bit and the lowest that dropped it. The model takes the threshold with
no plate on REF as its offset and the rise above it as a table over the share of the array on REF, interpolated
linearly. At ff the rise is 0.84 mV, and the model's 48 codes read 58.28 dB against the transistors' 57.73 dB. The
deck runs at trtol 1 (failure note on the comparator left balanced in a transient) and took 85 to 102 s a corner,
two runs at a time on a machine with a load of about 3.

| Figure, ff_1p32V_70C unless named | One threshold | Threshold with its rise |
|---|---|---|
| model bench: sine48_sndr_db, the transistors' 48 samples | 59.51 | 58.28 |
| codes of those 48 that differ from the transistors' (all by 1) | 25 | 10 |
| model bench: sndr_db, 4096 samples | 58.55 | 57.93 |
| model bench: sndr_db at tt_1p20V_27C and ss_1p08V_0C | 59.72, 60.08 | 59.43, 59.92 |

Most of the ten codes that still differ follow from X itself. At the same trial of the same conversion the
model's X - Y differs from the transistors' by an amount that follows the input, from +0.12 mV near 0.05 V to
-0.145 mV near 0.85 V, and not its slope. With that part taken out by hand, five codes differ. Three of them (342, 555
and 436) decide within 35 uV of the table's threshold. The other two (906 and 836) decide at shares of 0.89 and 0.82,
where the table's straight line from the share 0.5 to 1 stands about 0.1 mV above the states 768 and 896 measured by
hand (0.571 and 0.715 mV), and code 836 also comes from a strobe that stayed balanced in the transistor run. The part
that follows the input is not explained, and the SNDR at ff now misses 58 dB (failure note on SNDR with the
threshold's rise).

On the reworked sampler the threshold deck measures seven states, codes 256, 768 and 896 among them, so the table
follows the rise between the MSB and every bit; the model's 48 codes at ff then differ from the transistors' in two
codes, 61.04 dB against 60.21 dB (failure note on SNDR with the threshold's rise).

At ss_1p08V_0C the still input's dip at code 580 is the even part of the sampled error's dependence on the input's
slope. The mean of a rising and a falling event at code 580 moves from -3.809 mV of X - Y at 2e5 V/s to -3.740,
-3.734 and -3.733 mV at 6e4, 2e4 and 2e3 V/s, and the still input reads -3.733 mV, so it falls with the square of the
slope (0.09 LSB of the input at 2e5 V/s). At code 443 the same part is 0.03 LSB. The model takes the table at 2e5
V/s for every slope. Putting the square of the slope in by hand, with the two measured sizes, moved its SNDR at ss
from 59.92 to 60.02 dB, and with 0.09 LSB at every level to 60.10 dB, so it does not bear on the sndr row.

## Runs
All on the circuit of commit b4edd3d, the buffer extracted (Magic, capacitance only) and the other blocks schematic.
`signoff sim build/sine_ff.toml sine48 --corner ff_1p32V_70C -j 1 --out build/sine48_ff`, with build/sine_ff.toml a
copy of the sine configuration with the fast corner added. The model bench before the change at ff (`signoff sim
signoff/rodwakesar.toml model --corner ff_1p32V_70C`) and at tt (its script run by hand on that corner's decks), and
after it at the three corners on commit f5bf5df. The planted DAC fault on a copy of commit f5bf5df read 54.97 dB at
tt, so it still fails the sndr row. The short conversion decks were the model bench's step deck at the eight levels,
with and without its strobes, and the comparator alone in evaluation; they were run by hand in build/ and are not in
the tree. The X - Y fits, the threshold fit and the model with the threshold added by hand were computed from the
transistor run's waveforms and are not in the tree.

The threshold's rise: `signoff sim signoff/rodwakesar.toml model --corner C -j 1` at the three corners on commit
803a27a, same circuit. The comparison code by code used that run's parameters at ff with the plates as measured and
the codes of run S48ff. The slope sweep at ss was a copy of the sampling deck at codes 443 and 580 with the model
bench's header and cells at ss_1p08V_0C, run by hand in build/.
