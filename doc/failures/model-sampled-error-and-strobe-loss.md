# The model missed the sampled input's bow and lag and the comparator's draw on X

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

## Still open
The threshold's rise with the share of the array on REF is not in the model, and the model's 48 codes at ff stay
1.78 dB above the transistors'. Added by hand to the model with 0.76 mV at full share, it brings them to 58.36 dB,
0.63 dB from the transistors. Measuring it in the model bench needs the comparator strobed on the analog top level near
its threshold at two DAC states, because the kick depends on REF's impedance.

The sndr row still holds at every corner, with 0.55 dB to spare at ff, and sndr_stretch is missed at ff
(58.55 dB against 59 dB).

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
