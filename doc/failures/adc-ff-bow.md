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
