# The adc bench's offset deck did not bracket the threshold of one mismatch sample

## Seen
In `make mismatch` (50 samples at tt_1p20V_27C, run of commit b5dd239, buffer extracted, other blocks schematic)
sample 14 converted its eight levels (codes 30, 167, 304, 441, 579, 716, 854 and 991, 0.86 LSB of endpoint error)
and then failed: "the decisions [2 2 2 2 2 2 2 2] (0 low, 1 undecided, 2 high) do not turn once from low to high".

## Cause
The offset deck, which strobes the comparator alone for the model's threshold, stepped X - Y 1.05 mV either side of
the static balance (-0.672 mV in that sample), in eight steps of 0.3 mV. The strobed threshold of that sample lies
about 1.2 mV below the static balance, so every strobe decided high. The measurement's reach, not the circuit.

## Fix
Sixteen steps of 0.3 mV, 2.25 mV either side, on the same grid as before, so the eight middle strobes are those of
the old deck. Sample 14's offset deck, run again by hand from its run folder with the new steps, turns once, between
-2.02 and -1.72 mV. A test holds the reach and the grid. The 50 samples were not run again.

## Runs
`signoff run sweeps/mismatch.toml -j 5` on commit b5dd239; the offset deck of sample 14 written again by
`benches/adc.py`'s offset_deck on commit ca7f8f1 and run by hand (`ngspice -b`) with that sample's header and cells
files, 26 December 2026. The CI run of fd8eff6 ran the new deck on its five samples.
