# Start-up pull-up node left at a leakage level in power-down

## Seen
A power-down operating point at ff, 1.32 V, 70 C put the node between the start-up switch and its long pull-up at
0.34 V, a level set only by the balance of two off-state leakages.

## Cause
The short power-down switch sat on the supply side and the long, weak pull-up (gate on VSSA) below it, so in power-down
both neighbours of that node were off.

## Fix
The long pull-up now sits on VDDA, where it stays on and holds the node at VDDA, and the short switch, gated by pd,
sits between that node and st. The path from VDDA to VSSA through the start-up branch still crosses the open switch.

## Runs
An operating point of the bias in power-down at ff_1p32V_70C on the schematic, during the first cut, from a deck
that is not in the tree. The pd bench's pd_floating row now covers the node: 0 at every corner in the whole run of
25 December 2026 (`signoff run signoff/rodwakesar.toml`, schematic).
