# The 48-conversion sine stops with "Timestep too small" at tt

## Seen
The sine bench's 48 conversions at tt_1p20V_27C stopped at 28.883 us with ngspice's "Timestep too small" (step
2.5e-21 s, cause unrecorded), so the bench printed no figure. The same bench at ff_1p32V_70C ran to the end. Its deck
is the adc bench's, at trtol 3, with the sine in place of the stepped levels. The earlier run of this record at tt
(commit 88210dd) finished, at trtol 1 and on an earlier circuit.

## Cause
At that instant the comparator is regenerating in the seventh decision of the seventh conversion, 7 ns after its clock
rose, with X 3.1 mV below Y, so the decision is not near its threshold. No logic event falls there. It is the stop of
the failure notes on the stopped mismatch sample of the adc bench and on the wake bench, which follows the exact
trajectory of a regeneration. The cause in the simulator is not found.

## Fix
None. trtol, the maximum step and the tolerances are not mends for a simulator stop, so the bench's settings stay.
`make sine48` runs this record at tt_1p20V_27C, ss_1p08V_0C and ff_1p32V_70C, and will show whether the stop remains
on the final circuit.

## Runs
`signoff sim sweeps/sine.toml sine48 --corner tt_1p20V_27C -j 1 --out build/sine48_tt` on the circuit of commit
b4edd3d (buffer extracted, other blocks schematic), stopped after about 5 minutes. The instant, the conversion and X - Y
were read from the waveforms that the deck wrote before it stopped.
