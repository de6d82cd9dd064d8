# Track switch gate leakage shifts the sampled input at ff

## Seen
The track bench's static error of the sampled input, settled, was 0.08 LSB at 0 V at tt and 0.78 LSB at 0 V at
ff, 1.32 V, 70 C, against 0.03 LSB at 0.45 V and -0.09 LSB at 0.9 V there. After the endpoint fit of the eight dc
levels this left a bow of 0.29 LSB at ff, the largest single part of the sampled error there.

## Cause
The NMOS halves of the track switches have their gates at VDDA over a channel at the input level. Their gate
tunnelling (about 0.27 nA per um2 at tt and 1.2 V, several times that at ff and 1.32 V) flows into the input node and
across the 5 kOhm source. At 0 V it is about 140 nA at ff. At 0.9 V the NMOS halves are nearly off and the PMOS
halves, whose gate current is far lower, carry the signal.

## Fix
The bank now has 0.25 um of NMOS and 0.5 um of PMOS per unit (it had 0.4 um and 0.35 um). At ff the shift of the input
node at the sampling instant falls from 0.67 to about 0.42 LSB at code 32, and its part of the bow after the endpoint
fit from 0.29 to 0.17 LSB. The sample bench's spread at ff falls from 0.365 to 0.295 LSB. The cost is resistance where
both halves are weak: b9's switch at ss, 1.08 V, 0 C is 272 Ohm at 0.55 V against 228 Ohm before. Tracking still
settles, since the 5 kOhm source sets the slow mode.

## Runs
Schematic throughout. `signoff sim signoff/rodwakesar.toml sample --corner ff_1p32V_70C` before and after the change.
A short deck of one sampling event at the eight levels (DAC at each level's code, X and Y read after the switches
open), and a dc operating-point deck of the switch bank at ss, were run by hand in build/. Neither deck is in the tree.
The tracking rows with the new bank are in the track bench results of the final circuit.
