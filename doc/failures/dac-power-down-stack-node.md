# NAND stack node above VDDA in power-down

## Seen
The power-down check (every internal node started near VSSA in one run and near VDDA in the other, PD high for
3 us) left the middle node of every bit's NAND3 at 1.25 V in one run and 1.65 V in the other, at ff, 1.32 V, 70 C.

## Cause
The stack was pgate, ngate_b, d, en from the output down, with a clamp on the node above en. In power-down the top
NMOS (gate ngate_b high) connected the middle node to pgate, but an NMOS passes a high level only up to about
VDDA - Vt, so the node was held by nothing once it was above that, and coupling at start-up left it above VDDA.

## Fix
The stack is now d, en, ngate_b from the output down, with a PMOS clamp gated by en on the node between d and en. In
power-down that node sits on VDDA through the clamp and the node below en sits on VSSA through the ngate_b device.
The NOR3 stack was reordered the same way (d next to VDDA, en_b next to the output), so with d low both of its nodes
sit on VDDA through PMOS devices. All 2000 nodes of the sampler and the DAC now agree within 10 pV between the two
starts at ss and ff.

## Runs
The pd bench at ss_1p08V_0C and ff_1p32V_70C on the schematic during the first cut (`signoff sim
signoff/rodwakesar.toml pd --corner C`).
