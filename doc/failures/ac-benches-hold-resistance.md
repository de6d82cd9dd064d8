# Operating points of the AC benches lost at ff

## Seen
At ff_1p32V_70C the loop, noise and cc benches reached their operating point only through ngspice's transient
fallback: dynamic gmin, true gmin and source stepping all failed (`signoff sim signoff/rodwakesar.toml loop
--corner ff_1p32V_70C`, schematic). The state that the fallback left was not the MSB trial that the benches
describe. A reduced deck with the MSB copy alone printed b9 at 35 uV with d9 high, so the MSB driver's
break-before-make gates sat in the state of a rejected bit, X sat 26 mV above VX and Y 40 mV below it.

## Cause
The 1 GOhm resistors that tie X and Y to VX in the MSB trial are weaker than the leakage onto those nodes at
70 C on the fast corner, about 0.4 nA, so the DC level of X and Y was set by leakage and lay hundreds of mV away.
The same reduced deck converged directly with 100 MOhm, 10 MOhm or 1 MOhm in place of 1 GOhm.

## Fix
The loop, noise and cc benches tie X and Y to VX through 10 MOhm, which puts the pole with X's 8.5 pF near 2 kHz,
still far below the 10 kHz at which the loop data start. The operating points now converge directly at tt, ss and
ff. The loop and noise benches print held_offset_mv, the summed offset of X and Y from VX, b9 from REF and the
other plates from VSSA at the operating point, which the project rows loop_operating_point and
noise_operating_point hold under 10 mV: 0.49 mV at tt, 0.05 mV at ss and 6.2 mV at ff. Phase margin, Q and
noise were unchanged at ff to the printed digits (71.887 degrees, 0.662, 136.6 uV; runs `signoff sim` of loop,
cc and noise at each corner, schematic).

## Seen again at ss, with the final sampler
The landing CI of commit 917ae7f timed out the loop bench at ss_1p08V_0C: gmin and source stepping failed and
ngspice's transient fallback had not ended after 30 minutes. A reduced deck of the operating point alone (the run
folder's deck, op only) showed that each copy converged on its own but not both together, and that the MSB copy
alone ended at X = 0.459 V and Y = 0.075 V, with VX at 0.597 V, although no path carries more than picoamperes from
either node: the same deck with zero-volt probes in series with the comparator's inputs, the sampler's switches
and Y's wire load converged at X = Y = VX. Newton stopped on a false point of the two nodes that only the 10 MOhm
ties hold.

## Fix at ss
The loop bench ties X and Y to VX through 1 MOhm, which moves the pole with X's 8.5 pF to about 20 kHz, still two
decades below the loop's crossover. The whole deck's operating point then converges by dynamic gmin stepping at
ss, at ff and at ss with bcs passives, and by source stepping at tt, with X and Y within 0.4 mV of VX at every
corner (reduced decks from the run folders). `signoff sim signoff/rodwakesar.toml loop --corner ss_1p08V_0C`
(buffer extracted) then printed held_offset_mv = 0.0053 and a phase margin of 74.9 degrees. The noise bench keeps
10 MOhm, whose noise is part of what it integrates; it converged at every corner in the same CI run.

## And in the cc script at the crossing of ss transistors with bcs passives
`make crossings` on the final circuit found the cc script's operating point at ss_1p08V_0C_bcs in ngspice's
transient fallback after gmin and source stepping had failed, with 10 MOhm ties; it was stopped after 25 minutes.
Its operating-point deck with 1 MOhm ties, run by hand from the run folder, converged by dynamic gmin stepping. The
cc script uses 1 MOhm since, and `signoff sim sweeps/crossings.toml cc` met pole_q at all five crossings (0.620 to
0.692).

## And in the cc script at ss with 1 MOhm
With 1 MOhm ties the cc script's operating point at ss_1p08V_0C, which had converged with 10 MOhm, found no
solution by gmin or source stepping, and its transient fallback ran past 20 minutes in the clean-clone CI run of
commit fc79327, when the run was stopped. So neither tie converged at both ss crossings of the passives, and the
tie was not the lever. Its operating-point deck from the run folder converged by dynamic gmin stepping once the
nodeset also set the eleven bottom plates (on REF or VSSA by their bit in the MSB trial, on VIN while tracking)
and VIN of the tracking copy, at tt, ss, ff and ss with bcs passives (decks run by hand). The cc script sets them
since; `signoff sim signoff/rodwakesar.toml cc` met pole_q at the three corners (0.561 to 0.674) and `signoff sim
sweeps/crossings.toml cc` at the five crossings (0.620 to 0.692).

