# Bow of the dc error at the fast corner

## Seen
The adc bench at ff_1p32V_70C read an error of 1.29 LSB (codes 31, 167, 303, 439, 576, 713, 850, 986 at the eight
levels), against 0.86 LSB at tt and 0.57 LSB at ss. The inner levels sat below the endpoint line by up to 1.29 LSB
at code 443 and above it by 0.43 LSB at code 854.

## Cause
The figure holds two things. The eight codes are integers, so a gain error (-0.42% at ff, from REF above VREF)
walks the levels across the code boundaries and the endpoint fit alone can read up to about 1 LSB. The analog part was
found by reading X - Y at the end of each conversion with the DAC at the output code. After the endpoint fit it was
-0.41, -0.52, -0.53, -0.18, -0.09 and +0.01 LSB at the inner levels, a spread of 0.54 LSB.

A short deck of one sampling event at the eight levels, with the DAC waiting at each level's code and X - Y read
once the drivers connect, gives 0.36 LSB of that spread. It splits into the following parts.

| Part at ff, after the endpoint fit | Spread | Test that showed it |
|---|---|---|
| gate tunnelling of the closed NMOS track switches, through the 5 kOhm source | 0.29 LSB | equal to the input node's shift at the sampling instant |
| charge of the X and Y reset switches, split between X and VX | 0.19 LSB | 0.03 LSB with the reset switches at a quarter of their size |
| track switches opening before the reset switches are off | none | track gates 210 ps later changed the spread by 0.002 LSB |

The split of the reset switches' charge depends on the input because X reaches ground only through the DAC, the
track switches and the input node, whose capacitance and conductance change with the input level. A 2 pF capacitor on
VX cut this part only to 0.15 LSB, and slower reset gate edges (drivers at a quarter size) raised it to 0.41 LSB.
The same deck run through the whole SAR trial sequence with the comparator strobed gives 0.53 LSB, so the conversion
itself adds about 0.2 LSB below mid-scale. That part is not explained yet. Leakage of X through the reset switches at
up to 0.43 V from VX, and the comparator's gate current on X, are estimated at under 0.03 LSB each.

## Fix
The tunnelling is cut with a PMOS-heavy track switch bank (see the note on track switch gate leakage). The reset
switches keep their size, because a quarter size would add about 7 ns to the tracking slow mode at ss, which already
sits at its 75 ns budget. The sample bench now holds the sampled-input spread as a project row, sampling_bow, at most
0.3 LSB at every corner.

| Run | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C |
|---|---|---|---|
| sample: spread_lsb | 0.073 | 0.124 | 0.296 |
| adc: error_lsb | 0.43 | 0.57 | 0.71 |
| adc: gain_error_pct | +0.42 | +0.94 | -0.31 |
| adc: offset_lsb | -1.14 | -0.31 | -1.90 |

Note that sampling_bow meets its budget at ff by only 0.004 LSB, and that the reset-switch part and the conversion
part are still in it.

## Since
The part that the conversion adds is the comparator's input pair drawing gate current from X while it evaluates, which
grows steeply with the level of X in the first trials of a low input (failure note on the model's sampled error and
strobe loss). At ff a strobe with X 0.4 V above Y takes about 240 uV off X - Y.

## Runs
Schematic throughout. The error before the fix is the adc bench at ff (`signoff sim signoff/rodwakesar.toml adc
--corner ff_1p32V_70C`), and the X - Y readings come from the same deck with X, Y and VX saved, run by hand. The short
sampling decks were run by hand in build/ and are not in the tree. The last table comes from `signoff sim
signoff/rodwakesar.toml sample` and `adc` at each corner on the final circuit.

## After the sampler's rework
The sampling deck reads the input node's shift during tracking at each level beside X - Y, which separates the
tunnelling part from the reset switches' part. With the power-down hold state the bow at ff was 0.334 LSB: the
tunnelling of the 0.25 um nmos track halves bent the sampled input by 0.17 LSB (the input node sat 0.37 mV high at
0 V and 0.09 mV low at 0.9 V), and the reset switches' split moved the sampled input by a step of 0.33 LSB between
the levels 443 and 717. The two parts partly cancel.

The reset switches are now at half size (failure note on the reset injection split) and the nmos track halves at
0.125 um a unit, which keeps the b9 pair under 175 Ohm over 0 to 0.9 V at ss. The 2 pF decap on VX, tried with the
half-size switches, moved the bow only from 0.215 to 0.208 LSB and raised the offset of X against Y to 1.2 mV, so it
was not taken.

| Part at ff, after the endpoint fit | Before | After | Test that showed it |
|---|---|---|---|
| tunnelling of the nmos track halves through the 5 kOhm source | 0.17 LSB | 0.08 LSB | the input node's shift during tracking |
| split of the reset switches' charge | 0.33 LSB | 0.05 LSB | the remainder of X - Y per farad |
| sampling_bow, both together | 0.334 LSB | 0.125 LSB | sample bench |
| added by the conversion, below mid-scale | | about 0.2 LSB | the same deck through the whole trial sequence, with and without strobes |

The conversion's part is charge that X loses through the comparator's input device while the comparator evaluates.
The same deck run through the SAR trial sequence reads 0.329 LSB of bow at ff against 0.125 LSB without trials.
At code 32, where X sits 0.41 V above VX in the MSB trial, X - Y ends 0.32 mV lower with the ten strobes than
with the same trials and no strobe, and the extra charge that flows into the comparator's inp is 2.0 fC, about
0.2 fC a strobe. The comparator alone, its inputs on 8.5 pF and 8 pF, loses from X over ten strobes 2.2 mV with X
at 1.0 V, 0.67 mV at 0.8 V, 0.15 mV at 0.6 V and nothing at 0.4 V, and from Y at 0.6 V under 0.11 mV. The loss
behaves as gate tunnelling of the 24 um by 1 um input device, whose channel falls to VSSA after the decision and
stays there for the rest of the 125 ns of evaluation: it needs an inverted channel and grows steeply with X's level. Inputs below mid-scale hold X above VX for most
of their trials and read low. The mend lies in the comparator (a smaller gate area, a pmos input pair, or a tail
that lets go once the latch has decided), whose file this change leaves alone.

The charge into the comparator was read as the current through a zero-volt source in series with inp and inn.

| Run, final circuit | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C |
|---|---|---|---|
| sample: spread_lsb | 0.037 | 0.052 | 0.125 |
| adc: error_lsb | 0.71 | 0.43 | 1.14 |
| adc: offset_lsb | -0.14 | -0.31 | +1.10 |
| adc: gain_error_pct | +0.42 | +0.94 | -0.31 |

A coherent -1 dBFS sine of 48 conversions on transistors at ff, outside CI, gives an SNDR of 60.21 dB (SFDR
65.4 dB, THD -64.0 dBc), against 57.73 dB before the rework and the specification's 58 dB on the model. It was run
with `signoff sim build/sine_ff.toml sine48 --corner ff_1p32V_70C -j 1`, where build/sine_ff.toml is
sweeps/sine.toml with the ff_1p32V_70C corner of the limits file added.

The adc errors moved with the offset: the bow at ff now leaves the code at level 306 one below the line through
the end codes (305 against 306.1), which reads as 1.14 LSB, and at tt the codes sit nearer the code boundaries than
before.

Runs of this section: `signoff sim signoff/rodwakesar.toml sample|adc --corner C --samples 0` on the final
circuit, and the sampling deck (the sample bench's deck with the input node, X, Y and VX read at each level, in a
static and a trial-sequence variant, and the comparator alone with ten strobes) run by hand at ff in build/, not
kept in the tree. All with the buffer extracted and the other blocks as schematics.
