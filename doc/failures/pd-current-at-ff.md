# Power-down current above its limit at ff, 1.32 V, 70 C

## Seen
The pd bench at ff_1p32V_70C drew 359 nA from VDDA in power-down on the first cut, and 379 nA after the bias
switch nodes were tied to rails (see the failure note "Bias nodes set by leakage in power-down"), against the specification's 200 nA. At tt
the same bench draws 16 nA and at ss 1.3 nA, so the figure is set by leakage at the hot, fast corner.

## Attempts
1. A series NMOS switch under the buffer's output sink M6, opened in power-down. VDDA's current did not move: M6
   carries what M5 leaks into REF and what the REF-to-vrefin switch passes from VREF, and with M6 open that current
   only found the VX divider and the junctions instead. Reverted.
2. The sampler's gate drivers were rebuilt: the delay chain from four stages to two, the PMOS devices that are off
   in power-down at 0.2 or 0.3 um, the NMOS of the track-gate driver narrower, and the VX divider's enable switch
   moved to its bottom so that VX, X and Y rest at REF in power-down instead of at VSSA (with VX at VSSA the reset
   switches' NMOS gates tunnelled about 50 nA). pd at ff fell from 379 nA to 213 nA (run `signoff sim
   signoff/rodwakesar.toml pd --corner ff_1p32V_70C`, schematic), and the track bench still meets its rows at tt and
   ss (largest error 0.027 LSB at ss).
3. The two PMOS devices that carry the largest sampler currents in power-down, the drivers of the NMOS track gates
   (25.8 nA) and of the reset-switch gates (11.1 nA), at 0.2 um instead of 0.13 um. The figure stayed at 214 nA,
   because both devices are on in power-down: what they carry is the gate tunnelling of the 410 um of NMOS track
   switches and of the reset switches, which power-down leaves in the tracking state with their gates at VDDA.
   Reverted.

## Status
Not met; the best figure is 213 nA at ff_1p32V_70C on the schematic. What remains is about 51 nA of off current in
the buffer's output device M5 (56 um at 0.13 um, held off with its gate at VDDA), about 60 nA of gate tunnelling in
the sampler's switches held on in power-down, and the off currents of the DAC drivers and the comparator. A fix
at the cause is a hold state for power-down: the sampler's switches open, with X and Y then tied to a rail by a
switch of their own so that they do not float, which moves the power-down state of the sampler and the DAC and
needs the floating-node and wake benches run again.

## Runs
Every figure here is from the pd bench at ff_1p32V_70C on the schematic (`signoff sim signoff/rodwakesar.toml pd
--corner ff_1p32V_70C`), which prints the largest leakers beside the currents.
