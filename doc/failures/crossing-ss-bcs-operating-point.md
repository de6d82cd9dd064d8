# Operating point of the loop and cc benches at ss with bcs passives

## Seen
In `make crossings`, the loop and cc benches at ss_1p08V_0C_bcs (ss transistors at 1.08 V and 0 C with bcs
resistors and capacitors) reached no operating point by gmin or source stepping, and ngspice's transient fallback
had not finished after 30 minutes. At the three sign-off corners the same decks converge directly.

## Cause
Not a floating node. A reduced deck with the MSB copy alone failed the same way, yet a nodeset on any one of its 28
top-level nodes, or a held X and Y through 1 kOhm in place of 10 MOhm, let Newton converge, so the failure lies in
Newton's path from zero rather than in a node without a DC path.

## Fix
The loop, noise, cc and track benches set nodes of the held state (REF at vref, VX, X and Y at two thirds of it, b9
at vref in the MSB trial) as a nodeset, which is where a conversion leaves them. With the sampler of the first
landing that carried the loop and cc decks at this crossing through. After the power-down hold state was merged the
loop deck there again needed the fallback, and its held state came out 644 mV away from where a conversion leaves
it, which the row loop_operating_point reports. The hold state's stack nodes, which sat one threshold above VSSA
while the macro ran, were the rest of the cause: with the pd devices moved to the supply end of the pull-ups (failure
note on the hold state's sampling edge) the loop bench at this crossing converges directly, with its held state
0.049 mV from where a conversion leaves it.

## Runs
`signoff sim sweeps/crossings.toml loop|cc --corner ss_1p08V_0C_bcs`, and reduced decks from its run folder run by
hand with nodesets on each node in turn; schematic except the buffer, which is extracted.
