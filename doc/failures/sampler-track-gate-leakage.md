# Track switch gate leakage shifts the sampled input at ff

## Seen
The track bench's static error of the sampled input, settled, is 0.08 LSB at 0 V at tt and 0.78 LSB at 0 V at
ff, 1.32 V, 70 C, against 0.03 LSB at 0.45 V and -0.09 LSB at 0.9 V there.

## Cause
The 410 um of NMOS in the track switches has its gate at VDDA over a channel at the input level. Gate tunnelling
(about 0.27 nA per um2 at tt and 1.2 V, several times that at ff and 1.32 V) flows into the input node and across
the 5 kOhm source. At 0 V it is about 140 nA at ff. At 0.9 V the NMOS halves are nearly off and the PMOS halves,
whose gate current is far lower, carry the signal.

## Status
Not fixed. After an endpoint fit the error is about 0.3 LSB near mid-scale at ff, which the dc_error rows see.
Narrower NMOS halves would reduce it, but the bank is already at the width that holds its worst resistance near
135 Ohm at ss, 1.08 V, 0 C. A PMOS-heavy bank (0.25 um NMOS and 0.5 um PMOS per unit) would cut the leakage by a
third for about 15% more resistance at that point.

## Runs
The track bench at tt and ff on the schematic during the first cut. These figures were not measured again after the
sampler's power-down rework.
