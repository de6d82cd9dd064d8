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

## Budget toward 170 nA
The plan's aim for the drawn core is 170 nA, since extracted junctions and wells can only add. The pd bench's list of
leakers gives each device's channel current, which also counts devices that are on and only pass another device's
leakage along (the buffer's tail keeper xmk7, 21 nA, carries the off current of M7, which the on pull-ups xmoff1 and
xmoff2 supply) or that carry no supply current at all (the reset switches' pmos halves, which sit between X, Y and
VX). The budget below is the current into each device's terminals on VDDA instead, read at the operating point of the
pd bench's run at VIN of 0 V, the worst input. It sums to 198.5 nA against the 195.7 nA that the bench reads at the
end of the run.

Two facts of the kit at ff, 70 C and 1.32 V across the device set the savings. The nmos leaks most at 0.3 to 1 um
(5.7 to 7.7 nA a micron) and least at 0.13 um (1.1 nA a micron), because the short device has the higher threshold.
The pmos leaks less the longer it is: 2.5 nA a micron at 0.13 um, 0.56 at 0.2 um and 0.05 at 2 um.

| Devices off across VDDA in power-down | Before | After | Change |
|---|---|---|---|
| DAC enable chain, even stages (xmnd2 to xmnd8, 0.3 um nmos) | 16.1 nA | 4.3 nA | 0.5 um long to 0.13 um; the odd stages' pmos go from 0.5 to 1.5 um to keep the delay |
| DAC enable chain, odd stages (xmpd1 to xmpd7, pmos) | 0.5 nA | 0.2 nA | 1.5 um long |
| DAC bit logic, nor stack (xmpf, ten bits) | 23.7 nA | 7.8 nA | 0.84 um by 0.13 um to 1.2 um by 0.2 um |
| DAC bit logic, pgate_b inverter (xmpg, ten bits) | 17.2 nA | 4.0 nA | 0.13 um to 0.2 um long |
| DAC enable pull-up xmpe1 | 3.5 nA | 1.0 nA | 1.5 um by 0.13 um to 2 um by 0.2 um |
| sampler, pmos track gates' header xmgq2 | 5.6 nA | 2.8 nA | 24 um to 12 um |
| sampler, nmos track gates' header xmgq1 | 1.0 nA | 0.5 nA | 4 um to 2 um |
| all devices, by block: buffer, sampler, comparator, DAC | 80.1, 22.5, 18.0, 78.0 nA | 80.1, 19.0, 18.0, 34.3 nA | |

No device was added, and every device that was changed stays off across VDDA in power-down with less leakage than
before. The enable chain now takes 2.4 ns at ff and 3.9 ns at ss from trk falling to the drivers' enable, against
1.2 and 1.8 ns before, so the drivers now wait until the pmos track gates have risen. The buffer's share (M5, 51 nA,
and M7's 21 nA through its keeper) is left for the next change of the drawn buffer: With M7's switch placed between the
tail and M7, the short switch and not the long M7 would hold the voltage; from the off currents above that would
save about 17 nA, an estimate that no run has checked.

| Run, final circuit | VIN 0 V | mid-scale | 0.9 V | pd_floating |
|---|---|---|---|---|
| pd at ff_1p32V_70C | 148.1 nA | 147.5 nA | 146.7 nA | 0 |
| pd at ss_1p08V_0C | | | | 0 (0.73 nA at the worst input) |
| pd at tt_1p20V_27C | | | | 0 (5.4 nA at the worst input) |

Runs of this section: `signoff sim signoff/rodwakesar.toml pd --corner C --samples 0` before and after, buffer
extracted; the budget from the operating point of the pd bench's VIN = 0 V deck, copied from its run folder with
every MOS device's terminal currents printed and summed over the terminals on VDDA, run by hand in build/ and not
kept in the tree.
