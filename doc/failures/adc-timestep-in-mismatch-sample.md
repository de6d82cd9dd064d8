# A mismatch sample of the adc bench stops with "Timestep too small"

## Seen
In the whole sign-off run, mismatch sample 4 of the adc bench at tt_1p20V_27C stopped at 4.884 us with ngspice's
"Timestep too small" (step 2.5e-21 s, cause unrecorded). The nominal run and the other four samples finished.

## What was tried
The stop repeats exactly when the deck is run again. At that instant the comparator is regenerating in the tenth
decision of the first conversion, 8 ns after its clock rose, with 6 mV between X and Y; no logic event falls there.
Raising ngspice's iteration limit itl4 from 10 to 40 left the stop at the same time, so Newton's iterations are not
what runs out. A maximum step of 1 ns carried the same sample past that instant; it was not taken into the bench,
because it would hide a stop that can come back elsewhere rather than remove it.

## Status
Open, and on the list of open items: the dc_error_mismatch row is judged on four samples of five. The cause in the
simulator is not found yet.

## Runs
The whole run of 25 December 2026 (`signoff run signoff/rodwakesar.toml`) and CI on a clean clone of the same tree,
both on the schematic. The itl4 and maximum-step trials ran that sample's deck again from its run folder.
