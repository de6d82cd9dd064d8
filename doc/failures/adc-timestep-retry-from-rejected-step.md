# The stop in the comparator's regeneration: a retried step that starts from a rejected solution

## Seen
Transients of the whole converter stopped with "Timestep too small" (step 2.5e-21 s, cause unrecorded) a few
nanoseconds after a comparator strobe, at every corner, on levels and draws that move from one circuit change to
the next. The short case of the failure note on the stopped mismatch sample reproduces it in 30 s: the nominal adc
deck at ff_1p32V_70C with `set xtrtol=7` stops at 4.88119 us, during the seventh decision of the first conversion.

## Cause
The solution becomes NaN, and ngspice never leaves it. With `set ngdebug` the stop prints "non-convergence, node
vref is nan" (vref is only the first node of the list), and after the stop every transistor's operating point reads
nan. A NaN fails the node test without naming a node, hence "cause unrecorded". No node floats and no device jumps.
At the last accepted point the comparator's nodes are all inside the rails:

| Node | out_p | out_n | int_p | int_n | tail | eval | set, reset | dec, dec_b | nor_p, nor_n |
|---|---|---|---|---|---|---|---|---|---|
| V | 1.2025 | 1.1465 | 0.9250 | 0.8994 | 0.3403 | 1.3199 | 0.0000 | 0, 1.32 | 1.32, 1.32 |

The devices near Vds = 0 there (the conducting pull-downs xm22 and xm24, the pull-ups xm28, xm32 and xm33, and the
off xm26, xm34 and xm36) sit at Vds = 0 through most of the run, and none changes state at the stop. Swept alone
(one-transistor decks with the same W, L, ng and junctions at ff_1p32V_70C), xm5 at the stop's Vgs and Vbs from Vds
= -0.1 V through 0 and the stop's 0.277 V to 0.525 V, and xm7 from -0.32 V through 0 to +0.1 V, give a continuous
drain current whose conductance from 0.5 mV differences changes by at most 2.2 % between neighbours, and
capacitances that change by at most 1.7 % (0.16 aF where xm7's cgd passes through zero). PSP103 has no jump in
current or charge at these biases.

The Newton iteration of the comparator's xm5 around the stop, traced with the OSDI probe (`scripts/osdi_probe.c`):

| Time point | Step | What happens |
|---|---|---|
| 4.88119 us | 1.09 ns | accepted, out_p - out_n = +56 mV |
| 4.88271 us | 1.52 ns | Newton converges in 8 iterations with out_p 0.970 V and out_n 1.120 V, so out_p - out_n = -150 mV; the truncation error rejects the point |
| 4.88177 us | 0.58 ns | the first iteration starts from the rejected solution; the updates put out_p at 9732 V, then 17 kV, 1.3 MV and 2.7 GV, and the sixth iteration is NaN |
| retries | 0.07 ns to 2.5e-21 s | each starts from the NaN; 1321 iterations in the last time point |

Three things come together:

1. The 1.52 ns step is longer than the latch's time constant at its end. Integrated with a step longer than its
   time constant, a growing mode changes sign, so the rejected solution holds the opposite decision.
2. ngspice starts the retry from the rejected solution. Its built-in transistor models start every new time point
   from terminal voltages predicted from the accepted points, but an OSDI device (every transistor of this kit)
   evaluates at the simulator's last iterate.
3. At that starting point the latch grows at 2.41e9 /s, while the retry's Gear coefficient is 1/h + 1/(h + h_prev)
   = 2.32e9 /s. The Jacobian G + aC is then nearly singular in the latch's differential mode, and the first update is
   ten thousand volts. The compiled PSP103 limits no terminal voltage, so nothing holds the iteration back, and
   from about 1e10 V (xm12's drain in the fifth iteration) the model returns NaN. At the third iterate's voltages
   the model alone still returns a finite current.

The growth rate is the positive root of det(G + sC) = 0 for out_p and out_n, with G and C from an AC run at 1 MHz of
the comparator alone with its other nodes held at the values of that instant. Along the decision it runs:

| Instant | 4.8801 us | 4.8812 us | 4.8818 us | 4.8821 us | 4.8824 us | rejected solution at 4.8827 us |
|---|---|---|---|---|---|---|
| Growth rate | 3.7e8 /s | 5.3e8 /s | 1.0e9 /s | 2.4e9 /s | 1.2e9 /s | 2.4e9 /s |

The latch regenerates in weak inversion, with its outputs following the integration nodes down at about
0.1 V/ns, so its rate stays below 2.5e9 /s, the range of the Gear coefficients of the 0.5 to 2 ns steps that the
truncation error allows on the integration ramp. Every decision therefore passes through the rate of some step,
and the same first point explains the decisions that trtol 7 misjudged (failure note on trtol in the adc bench).
Large updates are common and usually harmless: in the first 8 us of runs of the same deck that finish (xtrtol 3
and 6) the probe shows single updates of 3 to 9.5 V in the NOR latch, the output inverters and the controller's
input buffer on dec, which came back because they stayed finite.

The retry alone decides the stop. Run again with the probe starting only the retries after 4.8812 us from the last
accepted solution, the deck takes the same steps up to the rejected point at 4.88271 us, converges at 4.88177 us in
three iterations (out_p 1.165 V, out_n 1.046 V, the decision's own sign) and runs to the end at 34.5 us.

## Fix
None in the circuit. The transistors reach the NaN only through the Newton iterate, and every regeneration passes
through growth rates that equal the Gear coefficient of some step, so no circuit change keeps the devices away from
that bias; a change moves the trajectory, and with it which runs stop, as the 0.01 fF of the short case did. The
cause lies in how ngspice retries a step with OSDI devices. It goes away where a retried step starts from the last
accepted solution (shown above with the probe), or from a prediction as the built-in models do, or where the compiled
model limits its terminal voltages. A maximum step below the latch's time constant during the decisions (0.41 ns
at ff) would remove the first link, but it is a step limit and not counted as a mend. Limiting diodes of the kit
on the latch's nodes were tried and do not bound the iterate (attempt below).

Status: open. No change of the circuit was found that bounds the iterate. The first update is a linear solve at the
retry's start, where every clamp is off, and from a kilovolt iterate the transistors' own evaluation sets the next
one. The second set of eight levels (`make levels`, seed 1) converts without a stop on the present circuit at
ss_1p08V_0C and ff_1p32V_70C.

## The populations on the reworked sampler
The make targets that this stop asked for were run on the circuit of commit b5dd239 (the sampler reworked for the
fast corner, buffer extracted, other blocks schematic); their figures are in Crossings of the ranges and the sweep
around the carries (sections A second set of levels and Fifty mismatch samples).

| Run | Transients | Stopped |
|---|---|---|
| `make levels`: seed 1's eight levels at tt, ss and ff | 3 | none |
| `make mismatch`: the adc bench in 50 samples at tt | 50 conversions, 49 offset decks | 8 conversions (samples 2, 5, 18, 26, 27, 35, 44, 47) and 1 offset deck (sample 15) |
| `make sine48`: 48 conversions of a sine at tt, ss and ff | 3 | ss, at 84.64 us, 12.3 ns after the seventh strobe of the 21st conversion |

Each stop lies 5 to 13 ns after a strobe, in the regeneration. About one conversion transient in six stops (9 of 56),
so the population of 50 is recorded with its stops, and dc_error_mismatch stays on the list of open items with
samples 2 and 5 of the sign-off's five.

## Attempts
1. Antenna diodes as limiting devices, not taken. The kit's dantenna and dpantenna are ngspice's built-in diode
   model, which limits its junction voltage from one Newton iteration to the next (pnjlim), while the compiled
   transistors limit nothing. A minimum dpantenna (0.48 um by 0.48 um) from out_p and from out_n to VDDA is
   reverse-biased in every normal state and adds about 0.26 fF to each node. It was tested in two ways on the short
   case.

   The forced start. The probe wrote out every transistor node at the second iteration of the fatal retry, where
   out_p is at 9732 V and out_n at -8425 V, and imposed that iterate on the first retry after 4.8817 us of other
   runs. That retry belongs to the same event in each of them (the seventh decision, started from a solution of the
   opposite decision). The largest iterate is the largest voltage on a comparator node over the retry.

   | Comparator | VIN shift | Largest iterate of that retry alone | With the iterate imposed |
   |---|---|---|---|
   | as drawn | 0 (the short case) | NaN | NaN, stop at 4.88119 us |
   | as drawn | -9 uV | 333 V, converged | NaN, stop at 4.88119 us |
   | dpantenna 0.48 um on out_p and out_n | 0 | 4.6 V, converged | NaN, stop at 4.88118 us |
   | dpantenna 0.48 um on out_p and out_n | 273 uV | 38 V, converged | NaN, stop at 4.88118 us |
   | dpantenna 3 um and 10 um square, on out_p and out_n | 0 | not run | NaN, stop |
   | dpantenna 0.48 um and 10 um square, on out_p, out_n, int_p, int_n and tail | 0 | not run | NaN, stop |

   With the minimum diodes the third iterate equals that of the short case without them to four digits, and the
   sixth is NaN in both. The probe imposes the iterate on the transistors, so the diodes see it one iteration later. The
   diode model limits its own junction voltage and not the node's. From reverse bias pnjlim raises it by only about
   nVt ln(V/nVt) an iteration (some 0.4 V forward, 3.5 V into breakdown), so the diodes carry little current during
   the iterations in which the transistors, evaluated at kilovolts, drive the iterate to NaN.

   The population. VIN's source was shifted by a DC source in series, the same in every arm.

   | Variants | As drawn | dpantenna on out_p and out_n | dpantenna and dantenna on out_p and out_n |
   |---|---|---|---|
   | 24 shifts from 0 to 460 uV in 20 uV steps, run to 10 us | 1 stop (0 uV) | no stop | 24 stops at 3.398 us |
   | 25 shifts in 0.5 uV steps, run to 5.5 us | 7 stops in -9 to +3 uV, at -2.0 to +1.0 uV | 1 stop in 273 to 285 uV, at 279.5 uV | not run |

   The shift moves the fatal retry's step through the latch's growth rate. Without the diodes the first update of
   that retry grows from 333 V at -9 uV to 1.0e4 V at +0.5 uV. Every retry whose first update passed 1.9 kV ran on
   to NaN, and one of six between 1.0 and 1.5 kV did. The window of stops is about 3 uV wide, so the 20 uV steps meet
   it only at the short case itself. The diodes' capacitance moves the same retry 35 to 53 ps earlier, with a step of
   0.54 ns in place of 0.58 ns. Over 273 to 285 uV, where the largest iterate of the coarse population peaked (268 V
   at 280 uV), its first update stayed at 4.5 V. The stop at 279.5 uV came after eleven iterations in which out_p
   stayed between 1.2 and 4.5 V and out_n between -1.6 and 0.9 V without converging, when the NOR latch behind the
   outputs, which carries no diode, ran away (dec at 1.8e4 V in the thirteenth iteration).

   Neither test shows the diodes bounding the iterate, and a dantenna stops the simulation on its own (failure note
   "The kit's dantenna steps its current at a small reverse bias"), so no diode was taken.

## Runs
On commit b4edd3d (buffer extracted, the other blocks schematic): the deck of `signoff sim signoff/rodwakesar.toml
adc --corner ff_1p32V_70C --samples 0 -j 1`, copied from its run folder with the kit's .spiceinit, `set xtrtol=7`
and the comparator's nodes saved, and run by hand (`ngspice -b`), alone, with `set ngdebug`, with `show` of xm1 to
xm36 after the stop, and under `scripts/osdi_probe.c` (built as its first lines say) with OSDI_PROBE_WATCH=xcomparator.xm5.
and OSDI_PROBE_AFTER=4.8811e-6, then with OSDI_PROBE_RESTART=4.8812e-6. The same deck with `set xtrtol=3` and `6`
and OSDI_PROBE_JUMP=0.5 for the large updates. The device sweeps and the growth rates from one-transistor and
one-comparator decks on the run folder's header.spice and cells.spice (schematic), at ff_1p32V_70C. The levels:
`signoff sim sweeps/levels.toml levels --corner ss_1p08V_0C` and `--corner ff_1p32V_70C` (`--samples 0 -j 1`).
The attempt: the same deck, cut at 10 us for the coarse population and at 5.5 us for the fine scans and the imposed
iterates, with the shift as a DC source in series with VIN's source and the diodes added to the comparator in the
run folder's cells.spice (schematic). Every run was under the probe with OSDI_PROBE_GROUP=xcomparator.,
OSDI_PROBE_LATCH=xcomparator.xm5., OSDI_PROBE_EXCURSION=3 and OSDI_PROBE_AFTER=3e-6, whose ATTEMPT lines give each
retry's first update, largest iterate and outcome. The imposed iterate was written by OSDI_PROBE_DUMP on the short
case and read by OSDI_PROBE_FORCE in the others, both with OSDI_PROBE_AT=4.8817e-6 and OSDI_PROBE_ITERATION=2, with
OSDI_PROBE_WATCH=xcomparator.xm for the iterates.
