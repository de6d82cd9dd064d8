# The model bench's sampling events and one threshold state found no operating point at ss

## Seen
The clean-clone CI run of commit cf00cf4 failed the model bench at ss_1p08V_0C: "sampling events ['1', '3', ...,
'15'] in the log, expected 0 to 15". `signoff sim signoff/rodwakesar.toml model --corner ss_1p08V_0C` gave the same
on this machine. Events 0 and 2 (the rising ramps through the two lowest levels, starting at -51.4 mV and 68.97 mV)
printed "Transient solution failed" with every node at NaN, after dynamic gmin stepping, true gmin stepping and
source stepping had each failed. The two failed operating points took 4.6 minutes of the bench's run between them.

## Cause
The operating point, not the circuit. The deck of event 0 alone, with `op` in place of the transient, fails the same
way; with the input at 0 V or -20 mV, or with the input and the eleven plates given the ramp's first value as
guesses, it converges in seconds to X = Y = VX = 596.8 mV and REF = 892.3 mV at ss. With those guesses the next event
(68.97 mV rising, guesses at its own first value) failed in turn, so the ramp's first value is not what matters. As
for the stop in the comparator's regeneration, the compiled PSP103 limits no terminal voltage, and a Newton
iteration that starts far from the solution can reach a bias where the model returns NaN; the four guesses of the
deck (REF, VX, X and Y) leave the other 1200 nodes to start at 0 V.

With the sampling events mended, the threshold deck at ss failed in turn: its third state (code 511, every bit but
the MSB on REF) found no operating point with the same four guesses, where it had converged on the circuit before
the sampler's rework.

## Fix
The bench first runs the operating point of tracking with the deck's sources as written (input at 0 V, every driver
low) and the four guesses, which converged at every corner in every run of the model bench, and starts each
sampling event from that operating point's node voltages, leaving out only the nodes that an event sets itself: the
input, the plates, the drivers and the sources. At ss the sixteen events then converge and read X - Y within 0.5 uV
of the events that converged before, and the sampling deck takes 38 s instead of about 5 minutes.

The threshold deck takes the same guesses for REF, VX, X, Y and the DAC's nodes only. With every node guessed, its
operating points converged but each transient stopped with "Timestep too small" (at node vref) where it resumed
after its first pause, at all three corners; guesses of the DAC's nodes, of the DAC's and the buffer's, of the DAC's
and the sampler's, or of the DAC's and the top level's each ran the third state at ss to its end, with X - Y before
each strobe within 0.2 uV of one another. Which guesses let ngspice through is a matter of the Newton path and not
of the circuit, so a later change of the circuit may need another set; the bench then fails with the state named,
and does not skip it.

## With the planted DAC fault
The first clean-clone CI run with the fix (commit b43221b) failed the planted fault termination_on_lsb, because the
model bench with the fault gave no SNDR at two corners. At ss the blocks deck's DC sweep of the comparator's offset
found no operating point: the sweep's first point solves every copy in that deck again, the analog top level and
the DAC with the fault among them, and the same op had converged for the deck's first `op`. At ff the share of the
array with every bit on REF read 1 + 2e-16, because the fault's termination plate reads near zero, and the
threshold table refused a share above 1.

The offset sweep now runs in a deck of its own with the comparator alone, whose operating point does not depend on
the other copies, and the shares are held to 0 to 1 where they are computed. With both, the bench with the fault
read 54.73, 54.92 and 54.39 dB at tt, ss and ff, and the CI run of fd8eff6 caught the fault.

## Runs
Run by hand in build/ at ss_1p08V_0C on the sampling deck of the model bench of commit cf00cf4 (buffer extracted,
other blocks schematic): event 0 alone with `op` and no guesses (NaN, 4 min 37 s), with the input at 0 V and at
-20 mV (converged), with the input and plates guessed (converged), events 0 to 2 each with their own guesses (event 1
failed), and the sixteen events from the tracking state's node voltages (all converged, 38 s). The threshold deck's
third state alone at ss, copied from the model bench's run folder, with the four guesses (no operating point), every
node guessed (stopped at 82.5 ns), and the subsets above. Then the model bench at the three corners with the fix
(`signoff sim signoff/rodwakesar.toml model --corner C`).
The fault: the model bench at the three corners in a copy of the tree with tests/faults/termination_on_lsb.patch
applied and `python3 scripts/gen_dac.py` run, on the code of commit c348b58 but with the threshold's last step at
50 uV, buffer extracted, other blocks schematic.
