# Bias mirrors off by a third in deep weak inversion

## Seen
In the first sizing of the beta multiplier (NMOS W/L of 2 at L = 1 um, PMOS W/L of 1 at L = 2 um) nbias sat at
0.31 V at tt, the PMOS diode needed 1 V of gate drive, and a 5x tail copy of the NMOS diode carried 6.8 times the
branch current.

## Cause
The NMOS diode ran in deep weak inversion, where a few tens of millivolts of drain-voltage difference between the
diode and its copies change the current by tens of percent. The narrow PMOS pair had the opposite problem.

## Fix
The NMOS diode is 1 um by 2 um and runs near 0.47 V at tt, the PMOS pair is 4 um by 1 um, and every NMOS copy of the
diode (xmnb in the bias, the tail xm7 and the sink xm6 in the buffer) is built from 1 um fingers of the same length,
so that the narrow-width effect is the same in all of them. The branch current is then 4.8 uA at tt.

## Runs
Operating points of the bias on the schematic at tt during the first cut, from decks that are not in the tree. The
4.8 uA is the startup bench's bias_ua at tt in the whole run of 25 December 2026 (4.82 uA, schematic).
