# The track bench lost its operating point at ss

## Seen
In the landing CI of commit 917ae7f the track bench at ss_1p08V_0C failed at its second level (VIN at 0.45 V, code
512): gmin and source stepping failed in the transient's operating point, and the transient fallback stopped with
"Timestep too small". `signoff sim signoff/rodwakesar.toml track --corner ss_1p08V_0C` repeated it on the same
tree. The same bench had passed at ss on the tree before the buffer's tail keeper was added; which part of that
change moved Newton's path was not run down.

## Cause
The bench's nodeset set REF, VX, X and Y, but not the input and the eleven bottom plates, which track VIN through
the transmission gates. Newton started them at 0 V against a VIN of 0.45 V, with every switch's gate driver in
between. An operating point alone of the run folder's deck with VIN at 0.45 V converged only by source stepping.

## Fix
The nodeset also sets VIN and the plates to the level's input (vin_start), which the bench changes with alterparam
before each reset. The operating point of every level (0, 0.45 and 0.9 V) then converges by dynamic gmin stepping
at tt, ss and ff (reduced decks from the run folder), and `signoff sim signoff/rodwakesar.toml track --corner
ss_1p08V_0C` met tracking_rise and tracking_fall with 0.033 LSB each (buffer extracted).
