# Operating points of the loop, noise and cc benches lost at ss

## Seen
In the whole sign-off run, the loop and noise benches at ss_1p08V_0C reached an operating point only through
ngspice's transient fallback, after 23 and 29 minutes, and the cc bench at ss stopped with no operating point at all.
At tt the same benches passed, but only after gmin and source stepping had both failed.

## Cause
All three hold the analog top level in the MSB trial: trk low and d = 512. Then every reset and track switch is
off, and X and Y keep the sample's charge with no DC path but the off currents of those switches and the
comparator's gate current. At 0 C on the slow corner that conductance is far below what the Newton test of
ngspice (abstol 1 pA) can resolve, so the node cannot converge. Reduced decks at ss showed it: the sampler with
the DAC failed, each alone passed, and so did both together once X and Y had 1 GOhm to VX; with 1 TOhm they still
failed.

## Fix
The benches tie X and Y to VX through 1 GOhm in every trk-low state, and the noise bench ties the open nodes of
its capacitance copy of the sampler to where they were held. That is the level X and Y hold after sampling
mid-scale, and the pole it makes with 8.5 pF is near 20 Hz, far below the 10 kHz at which the loop data start.
The operating points at ss now take seconds. At tt the phase margin (74.23 degrees), Q (0.583) and input noise
(123.7 uV) are the same as in the whole run before the fix, and at ff the phase margin moved by 0.0003 degree
(runs `signoff sim signoff/rodwakesar.toml loop|noise|cc --corner C` against the whole run, schematic).
