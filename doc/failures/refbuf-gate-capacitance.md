# M5's gate capacitance read low from the operating point

## Seen
The operating-point value cgg of M5 (56 um by 0.13 um) was 19 fF, while an AC measurement of the same device at the
same bias gave 66 fF.

## Cause
The PSP operating-point capacitances leave out the overlap and fringe capacitances, which dominate in a short device.

## Fix
The cc script takes C1 from an AC measurement of copies of every element on M5's gate except Cc, each held at its
operating point, instead of from cgg. C1 is about 0.095 pF, so 1 + C1/Cc + C1/CL is about 1.03.

## Runs
An operating point and an AC run of M5 alone at tt on the schematic during the first cut, from decks that are not in
the tree; C1 comes from the cc bench.
