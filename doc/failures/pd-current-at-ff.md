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
4. The pd bench now judges the input at 0 V and 0.9 V as well as at mid-scale. On the same circuit it drew
   339 nA at 0 V, 213 nA at mid-scale and 202 nA at 0.9 V, and the largest leaker at 0 V was the pull-up of the NMOS
   track gates (151 nA), which carries the gate tunnelling of the closed NMOS track switches.
5. A hold state for power-down. Every gate driver of the sampler is a NOR with pd, so the NMOS halves of the track
   and reset switches open and the PMOS halves stay on: the plates rest at VIN, and X, Y and VX at REF, while no wide
   NMOS gate sits over a channel. The pull-ups of the NMOS gates, which act only at the start of tracking and are
   off across VDDA in power-down, became two narrow 0.3 um devices in series, and the pull-ups of the PMOS gates
   got a 0.3 um header that opens in power-down. pd at ff fell to 183.4 nA at the worst input (0 V), with 183.1 nA
   at mid-scale and 182.5 nA at 0.9 V, each from a run started at the operating point and checked for settling.

## Status
Met at 183.4 nA against the specification's 200 nA, at ff_1p32V_70C on the schematic, though above the power-down
budget of 120 nA. The largest leakers are now the off current of M5 (51 nA), which leaves through the hold path to
vrefin, and the gate drivers of the sampler (about 40 nA in all). A narrower M5 is the next step toward the budget.

## Runs
Every figure here is from the pd bench at ff_1p32V_70C on the schematic (`signoff sim signoff/rodwakesar.toml pd
--corner ff_1p32V_70C`), which prints the largest leakers beside the currents. Items 4 and 5 are the bench with
three inputs, run on the tree before and after the hold state.

## After the keepers
The keeper that holds the buffer's tail switch node (ns7) on VSSA in power-down, added because that node floated
between M7 and its switch at ss (pd_floating of 1 in the whole run of commit 04514a5), removes the stack effect of the two off devices, and
the keepers on the sampler drivers' stack nodes add their own off devices. pd_current at ff_1p32V_70C rose to 198.2 nA
(`signoff sim signoff/rodwakesar.toml pd --corner ff_1p32V_70C`, buffer extracted), inside the limit by 1%. M5's
51 nA is the largest single share left, and a narrower M5 with a new Cc is the next step.
