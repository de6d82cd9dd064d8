# A mismatch sample of the adc bench stops with "Timestep too small"

## Seen
Mismatch sample 4 of the adc bench at tt_1p20V_27C stopped at 4.884 us with ngspice's "Timestep too small" (step
2.5e-21 s, cause unrecorded). The nominal run and the other four samples finished. The stop repeats exactly, and
raising itl4 from 10 to 40 did not move it. At that instant the comparator is regenerating in the seventh decision
of the first conversion with X 6 mV below Y, and no logic event falls there.

## Cause
The NOR latch behind the StrongARM outputs has two PMOS in series in each pull-up. While a decision resolves, the
input next to VDDA (reset for nor_p, set for nor_n) rises while the other series device is already off, so the stack
node between them floats on little more than its junctions. The rising gate kicks it above VDDA and forward-biases the
drain junction of the upper device. The same deck run with method=trap finished, and its waveforms show nor_p at up to
1.34 V and nor_n at up to 1.36 V on the 1.2 V supply, with both nodes drifting down to 0.60 V between decisions. The
stop with Gear integration comes at the first such kick, as out_n falls through the threshold of the reset inverter.

## Fix
A minimum NMOS keeper now ties each stack node to its NOR output while the input next to VDDA is high (xm35 for nor_p,
gate on reset; xm36 for nor_n, gate on set). That output is already held low by the same input, so the latch logic
does not change. With the keepers, sample 4 runs past 5 us with Gear integration, and nor_p and nor_n stay between
-0.02 and 1.22 V.

Note that 2 fF added to any group of comparator nodes also carried this sample past the stop, because any change
moves the trajectory of the regeneration. The keeper was chosen on the floating node seen in the trap run, not on the
stop alone, and the run of all five samples is what shows the fix.

## Status
Open: the stop comes and goes with the draw. With the keepers alone, samples 1, 2, 4 and 5 finish (0.71, 0.43, 0.86 and 0.86 LSB), and sample 3 now stops the same way at
7.883 us, during the third decision of the second conversion. The keepers remove the floating nodes but not every
stop, so the regeneration holds a further cause that is not found yet.
A copy of sample 3's deck with its output starting at 7.85 us (so a maximum step of 1 ns) finished. Its waveforms put
the stop time at the edge where dec rises and the controller's input buffer drives the single-threshold bridge on dec
(xctrl.dec_b crossing half of VDDD at 7.884 us). No stack node was outside the rails there. A copy of that deck with
its own bridge on dec, set to a band of 0.3 to 0.7 VDDD so that a slow edge cannot toggle it, stopped at the same
instant (7.8829 us) as the deck with the single threshold, so the bridge is not the cause either.

On the tree with the power-down hold state merged (pd devices at the supply end of the PMOS-gate pull-ups), samples
1, 2, 3 and 5 finish (0.00, 0.71, 1.14 and 0.86 LSB) and sample 4 stops again, at 5.134 us (`signoff sim
signoff/rodwakesar.toml adc --corner tt_1p20V_27C --samples 5`, buffer extracted).

With all four of the sampler's pull-up stacks reordered and keepers on their stack nodes (commit e3055b5, see the
failure note on the hold state's sampling edge), all five samples finish: 0.57, 0.57, 0.57, 0.71 and 0.57 LSB in the
spec group of a clean-clone CI run of that commit, and the landing CI of commit
917ae7f (final circuit) printed no failure of dc_error_mismatch. The stop is gone, but the run did not show why: the
reordering changes the drivers' edges and with them the trajectory of every regeneration, as the 2 fF did above.
The row was closed on that run of all five samples, not on a found cause, and the stop came back: once the
controller's boundary lost its fifteen unused kit buffers, whose transistors carry mismatch too, the codes of every
sample changed, and in the clean-clone CI run of commit fc79327 sample 4 stopped with "Timestep too small" at
29.13 us, 8 ns after the comparator's strobe in the seventh conversion, while samples 1, 2, 3 and 5 met the row
(1.00, 0.00, 1.00 and 0.86 LSB). The row is open again, with the three attempts below.

With trtol 3 in the adc bench (failure note on trtol in the adc bench) all five samples finish on the same draws,
sample 4 at 0.57 LSB and samples 1, 2, 3 and 5 with the codes they had at trtol 1 (1.00, 0.00, 1.00 and 0.86 LSB).
That is again a change of trajectory, not a found cause, so the stop can come back with another draw or circuit
change; the short case below reproduces it in 35 s for the next look.

## A short case of the same stop
With ngspice's default truncation-error tolerance (trtol 7, see the failure note on trtol in the adc bench), the
nominal adc deck at ff_1p32V_70C stops at 4.881 us, 4.8 ns after the seventh strobe of the first conversion, in 35 s
of CPU time. X is 4.6 mV below Y there, so the decision itself is clear. Its waveforms show every comparator node
inside the rails at the stop (out_p 1.20 V and out_n 1.15 V on their way down, int_p and int_n near 0.9 V), and no
controller output moving. The accepted steps there are about 1 ns long. The step that follows is cut by eight, again
and again, down to 2.5e-21 s, so the Newton iteration fails however short the step is, and ngspice names no node
that missed its tolerance ("cause unrecorded").

The same deck was run again with one change at a time:

| Change | Result |
|---|---|
| gmin 1e-15, or gmin 1e-10 | stops at the same instant |
| abstol 1e-13 | stops at the same instant |
| itl4 100 | stops at the same instant |
| 1 TOhm to ground from out_p, out_n, int_p, int_n and tail; from X and Y; from VIN; from REF | stops at the same instant |
| 0.01 fF more on out_p | finishes |
| method=trap, maxord=1, chgtol=1e-16, vntol=1e-7 or rshunt=1e12 | finishes |

A node without a DC path would have been caught by the shunts, and an iteration limit by itl4. The stop depends on
the exact trajectory of the regeneration, and the smallest change of the circuit carries the run past it.

## Attempts
1. itl4 raised from 10 to 40 (first landing): the stop did not move.
2. Keepers on the NOR latch's stack nodes: sample 4 finishes, sample 3 stops at 7.883 us.
3. A band of 0.3 to 0.7 VDDD on the controller's dec bridge: sample 3 still stops at 7.883 us.
4. vntol 1e-7 in the adc and wake decks, with trtol 7 for its CPU time: the short case above and sample 4 at
   trtol 1 finish (427 s), but the nominal run at tt_1p20V_27C then stops at 15.88 us, and at ff the codes moved
   so far that the endpoint error read 1.71 LSB (failure note on trtol in the adc bench). Not taken.
5. rshunt 1e12: the short case finishes, but the shunts drain X and Y, whose held charge sets each decision. X - Y
   at the last strobes of the tt run moved by about -200 uV (0.2 LSB) and three codes by one. Not taken.

## With the sampler's half-size reset switches
On the sampler with half-size reset switches and nmos track halves, and the DAC with its power-down devices resized
(failure notes on the reset injection split and on the power-down current), samples 2 and 5 stop in the same way:
sample 5 at 4.384 us, 7.7 ns after the fifth strobe (X 0.57 mV below Y), and sample 2 at 17.133 us, 7.0 ns after
the 38th strobe (X 0.80 mV above Y). Samples 1, 3 and 4 finish with 0.00, 0.86 and 0.43 LSB, and the nominal run
with 0.71 LSB. The changed circuit moved every regeneration's trajectory again, so dc_error_mismatch is listed as
open: the cause lies in ngspice (below), and no change of the circuit removes it.

## Runs
The short case and its variants: the nominal adc deck at ff_1p32V_70C from a run folder, with `set xtrtol=7` and the
comparator's nodes saved, run by hand (26 December 2026). Attempts 4 and 5 on the decks of the run folders of
`signoff sim signoff/rodwakesar.toml adc --corner tt_1p20V_27C --samples 5` and of the ss and ff corners.
Sample 4's deck alone, seeded as in its run folder (.option seed=4, mos_tt_mismatch), run by hand to 5 us from a copy
of the run folder of `signoff sim signoff/rodwakesar.toml adc --corner tt_1p20V_27C --samples 5`, schematic: as
found, with method=trap, with 2 fF on groups of comparator nodes, and with the keepers. The five samples on the
final circuit are in the results of the same command.
The run of the last section: `signoff sim signoff/rodwakesar.toml adc --corner tt_1p20V_27C --samples 5 -j 1`
on that circuit, buffer extracted, other blocks schematic.

## Cause found
The stop lies in ngspice, not in the circuit (failure note "The stop in the comparator's regeneration: a retried
step that starts from a rejected solution"). In the short case a step longer than the latch's time constant gives
a solution that holds the opposite decision, the truncation error rejects it, and the retry starts from it, because
the kit's OSDI transistors evaluate at the simulator's last iterate instead of a prediction. At that point the
latch's growth rate equals the retry's Gear coefficient, the first Newton update puts out_p near 10 kV, and a few
iterations later the model returns NaN, from which every further retry starts. The keepers, the band on the bridge,
trtol and the shunts above changed only the trajectory. Started from the last accepted solution instead, the same
retry converges in three iterations and the short case runs to its end.
