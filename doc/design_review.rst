Design review
=============

The plan was reviewed against the specification before any circuit was designed, and again after a second reading
of the plan. Each finding below was worked as a concrete case. The table keeps the failing case, its severity, the
fix taken into the plan or the circuit, and the test or run that covers it. A run named here is a ``signoff`` bench
of ``signoff/rodwakesar.toml`` unless it says otherwise. The figures in the failing cases are hand estimates from the
plan's and the specification's numbers, made before the circuit existed, and come from no simulation; where a row
gives a simulated figure it names its run, and every simulated figure here is of the schematic.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss the load on REF is about 13 pF, and the bit-8 trial after a rejected MSB pulls REF down by about
       190 mV. With g_m5 - g_m1 of 1.5 mS the error left after 120 ns is 1.1 mV at Q = 0.5. The gate capacitance
       C1 of M5, missing from the closed form, slows the decay further, by 1 + C1/Cc + C1/CL.
     - blocks resettling
     - g_m5 - g_m1 of at least 1.8 mS at ss with C1 counted, Q between 0.58 and 0.66, a short M5, Cc of 4.5 to
       5 pF. The Cc script prints Q with C1 beside the closed form.
     - resettle (adc), pole_q and q_c1 (cc)
   * - 2
     - With VX, a filtered copy of REF, as the comparator's reference, VX is still 1 to 2 mV off after a large
       droop, which moves the thresholds near codes 256, 512 and 768 by more than 1 LSB.
     - degrades linearity unseen by the DC levels
     - The comparator compares X with Y, a node on its own capacitor reset to VX by a matched switch at the
       sampling instant, so later motion of VX never reaches a decision.
     - dc_error rows; a sweep of 2 LSB around codes 256, 512 and 768 (make target, not run yet)
   * - 3
     - Tracking through the VX divider in series with the 5 kOhm source had a slow mode of 106 to 134 ns, leaving
       0.8 to 3.4 LSB after a full-scale step in 750 ns.
     - degrades dc_error at ss
     - VX Thevenin resistance of 3 kOhm or less, its current carried inside M5's bias, slow mode under 75 ns at
       ss.
     - full-scale step case of the track bench; dc_error at ss
   * - 4
     - The phase-margin target came from the relation for a second-order low-pass, which the right-half-plane zero
       breaks. With the zero near 4.5 w0, Q = 0.707 gives only 63.5 degrees, and C1 takes 2 more.
     - risk to phase_margin
     - Q of 0.66 or less at every corner; phase margin taken from the measured loop gain.
     - phase_margin (loop) at every corner
   * - 5
     - The controller as RTL in d_cosim draws no current, so active power and logic leakage could not see it.
     - wrong quantity measured
     - The power and pd benches run the synthesised controller on the kit's transistor-level cells.
     - active_power (power), logic_leakage (pd)
   * - 6
     - The power-down budget missed the real leakers: a long M5 leaks up to 1 uA at ff and 70 C, the input pair
       stayed on with the tail alone holding VDDA, and the bias's wide NMOS held VDDA too.
     - blocks pd_current
     - Leakage budgeted device by device, a short M5, and a short-channel switch in series with the tail and in
       every bias branch.
     - pd_current (pd), which also prints the largest leakers
   * - 7
     - The comparator had no power-down input, so its tail and latch nodes kept whatever level they had.
     - blocks pd_floating
     - A pd input on the comparator forces the latch and pulls every internal node to a rail.
     - pd_floating (pd)
   * - 8
     - With the supplies ramping while PD is low the controller starts in an unknown state.
     - blocks a defined wake-up in that sequence
     - PD must be high while the supplies ramp (pin table). The bias must still start on a ramp with PD low.
     - bias_startup (startup, supply-ramp case)
   * - 9
     - PD falling inside a flop's recovery window gives READY on edge 8 or 9, and PD falling just before an edge
       brings READY 7 periods and 1 ns after PD.
     - risk to ready_clocks and ref_at_ready
     - READY counts from the first edge at least 0.5 ns after PD falls, the REF deadline is 1.75 us, and the wake
       bench drops PD 1 ns before an edge.
     - ready_clocks, ref_at_ready (wake)
   * - 10
     - The VX divider reconnecting to an undriven REF at wake-up pulls REF down by hundreds of millivolts.
     - risk to ref_at_ready
     - ref_en rises at the second edge after PD falls. Until then REF stays on vrefin and the divider is cut.
     - ref_at_ready, ref_settle_stretch (wake)
   * - 11
     - Quantisation and 120 uV of thermal noise give 60.1 dB, and 0.2 LSB rms of settling and mismatch errors
       bring SNDR to 58.6 dB.
     - thin margin on sndr
     - Settling, tracking memory and mismatch errors held under 0.1 LSB rms.
     - sndr, sndr_stretch (model, not built yet)
   * - 12
     - The 10 kOhm reference source adds noise equal to the buffer's own over the loop bandwidth.
     - degrades noise margin
     - A 5 pF filter capacitor on vrefin. The noise bench includes the source resistance.
     - noise
   * - 13
     - The CPU time of the adc bench was unknown and estimated at 20 to 60 minutes a run.
     - risk to the CI time
     - The bench is timed at reltol 1e-4 and held under 15 core-minutes a run.
     - the CPU-time table of the README
   * - 14
     - A long, low-threshold input pair leaves M2 no drain-source margin at ss, 1.08 V, 0 C.
     - blocks the buffer at ss
     - M1, M2 and M5 short, in moderate inversion.
     - loop and cc at ss
   * - 15
     - A model that took Q and w0 from the closed form would inherit a Q that is too low, since C1 is left out.
     - degrades model agreement
     - The model takes Q and w0 fitted to a REF step, reported beside the closed-form Q.
     - buffer_q, model_agreement (model, not built yet)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The buffer's real load was not tied to a DAC state. While tracking the drivers float and REF sees about
       11 pF, while in the MSB trial the series halves of the array add about 2.2 pF, so Q rises and phase margin
       falls during the bit cycles.
     - risk to pole_q and phase_margin
     - The loop and cc benches load REF with the whole analog top level, in the MSB trial (trk low, d = 512) and
       while tracking, and report the worse of the two.
     - phase_margin (loop), pole_q (cc)
   * - 17
     - Two power-down runs started from two active codes leave bias and amplifier nodes at the same voltage, so a
       missing pull-down on a bias gate goes unseen.
     - risk to pd_floating
     - The pd bench starts every inner analog node near VSSA in one run and near VDDA in the other, by initial
       conditions that are then released, and compares every node after settling.
     - pd_floating (pd)
   * - 18
     - VDDA and VDDD from two regulators at 1.32 V and 1.08 V leave 0.24 V of gate drive on PMOS devices of the
       analog blocks that see logic-level inputs, which can exceed the power-down limit.
     - risk to pd_current in use
     - The pin table requires VDDA and VDDD from the same supply voltage, kept apart only to measure the analog
       current, and gives the largest difference allowed, 20 mV. At ff_1p32V_70C with VDDD 20 mV low the analog
       power-down current on the schematic is 218.8 nA against 213.2 nA with equal supplies (pd bench, ``signoff
       sim signoff/rodwakesar.toml pd --corner ff_1p32V_70C --at vddd=1.30``).
     - pin table of the README; the pd run at VDDD = 1.30 V

Power-down hold state and wake-up
---------------------------------

After the first landing the power-down state and the wake-up sequence were changed, because gate tunnelling of the
closed NMOS track switches kept pd_current above its limit at ff, 1.32 V, 70 C and the wake-up pulled REF and the VREF
pin down. The change was read again by hand from the landed sizes before it was built. The figures in the Fix column
come from ``signoff sim`` runs of the named bench on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Holding the NMOS halves of the sampler's switches off turns their gate pull-ups (12 um and 24 um at
       0.13 um) into devices that sit off across 1.32 V, which adds 33 to 180 nA at ff, 70 C. The pd bench ran at
       mid-scale input only, while tunnelling of the track switches peaks at 0 V (339 nA there on the first
       landing's circuit).
     - blocks pd_current
     - Each gate driver is a NOR with pd. The NMOS halves open and the PMOS halves stay on in power-down, so the
       plates rest at VIN and X, Y and VX at REF. The pull-ups of the NMOS gates are two PMOS in series at 0.3 um.
       The pd bench runs VIN at 0 V, mid-scale and 0.9 V and judges the worst: 183.4 nA at ff before, and
       198.2 nA after, the keepers that hold the drivers' stack nodes and the buffer's tail switch node in
       power-down (the keeper on the tail node removes the stack effect of M7 and its switch).
     - pd_current and pd_floating (pd, three inputs, two starting states)
   * - 20
     - With M6 biased while the PD switch shorts the amplifier's inputs, M6 comes up before M5 and pulls REF to
       0.703 V and the VREF pin to 0.735 V at tt. Releasing M5 and M6 together still draws charge out of REF
       through Cc as M5's gate falls.
     - breaks the 10 mV target for the VREF pin
     - M5's gate is held on VDDA and M6 is cut by a switch at its drain until ref_en, when the PD switch opens,
       M5 and M6 are released and the divider connects together. The pin moves by 0.67, 0.48 and 1.01 mV at
       wake-up at tt, ss and ff. A switch at M6's source kicked nbias at ref_en (failure note on M6's switch).
     - ref_at_ready, ref_settle_stretch, bias_startup; vref_wake_mv printed by the wake bench
   * - 21
     - Entering power-down dips the VREF pin by 60 to 130 mV as VX, X and Y (about 12 pF) charge to REF through a
       low-ohmic switch to vrefin.
     - moderate, at the end of every burst
     - REF is held on vrefin through about 180 kOhm of rhigh. The pin moves by 4.8, 3.4 and 7.2 mV at entry from an
       active conversion at tt, ss and ff.
     - vref_entry_mv printed by the wake bench
   * - 22
     - Closing the loop before the divider connects runs M5 at about half its current, where Q rises to 0.71 to
       1.16, a state that neither the loop nor the cc bench visits.
     - risk to stability at wake-up
     - Avoided by the sequence of row 20: the loop closes only when the divider connects, so it only runs in the
       two load states that the loop and cc benches visit.
     - phase_margin (loop), pole_q (cc)

Repairs after the first landing
-------------------------------

The first landing was signed off whole on a clean clone. Reading its figures and run folders gave the cases below.
Each was shown by the shortest run before it was mended, and each has a failure note under ``doc/failures``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - At ff_1p32V_70C the endpoint-fitted error was 1.29 LSB, a bow across the range. About half of it was
       quantisation: with a gain error the eight integer codes land at different fractions of a code. Of the
       analog part, gate tunnelling of the NMOS track switches through the 5 kOhm source gave 0.29 LSB of spread
       in the sampled input and the input-dependent split of the reset switches' charge 0.19 LSB. The order of
       the sampling edges was not a cause: opening the track gates 210 ps later moved the spread by 0.002 LSB.
     - thin margin on dc_error at ff
     - A PMOS-heavy track bank (0.25 um of NMOS and 0.5 um of PMOS a unit), which cuts the tunnelling to about
       0.17 LSB. The reset switches keep their size, since quarter-size switches would lengthen the tracking slow
       mode at ss, which is at its budget.
       With the hold state's pull-ups in series the sampling edge slowed and the spread rose to 0.46 LSB; the pd
       devices moved to the supply end of the pull-ups bring it to 0.334 LSB at ff, still above the project's 0.3.
       The plan's 2 pF decap on VX, missing from the circuit, brings it to 0.296 LSB, but it also loads REF
       through the divider and raised the buffer's pole Q at ff from 0.674 to 0.695 (0.711 with C1). Reset
       switches at half size and NMOS track halves at 0.125 um a unit bring it to 0.125 LSB at ff, 0.037 at tt
       and 0.052 at ss, without the decap, which then cut only 0.007 LSB more (failure notes on the hold state's
       sampling edge and on the bow at ff).
     - dc_error, dc_error_mismatch; sampling_bow (sample bench, every corner)
   * - 24
     - pd_current was 213 nA at ff against 200 nA.
     - blocks pd_current
     - The hold state of row 19.
     - pd_current (pd)
   * - 25
     - Wake-up and power-down entry pulled the VREF pin by 165 mV and 53 mV at tt.
     - breaks the plan's target for the pin
     - The sequence of rows 20 and 21.
     - vref_wake_mv and vref_entry_mv (wake)
   * - 26
     - Mismatch sample 4 of the adc bench stopped with "Timestep too small" while the comparator regenerated. A
       trap-integrated run showed the stack nodes of the NOR latch behind the StrongARM floating up to 1.36 V on a
       1.2 V supply.
     - blocks dc_error_mismatch
     - Minimum keepers tie each stack node to its NOR output. Sample 4 then finishes, but sample 3 stops in the
       same way at 7.883 us. A band of 0.3 to 0.7 VDDD on the bridge of the controller's dec input did not move
       that stop. On the merged sampler sample 4 stops again, at 5.134 us. With all four pull-up stacks of the
       sampler reordered all five samples finished, but with the draws changed again (the controller's boundary
       lost its unused kit buffers) sample 4 stops at 29.13 us. A short case of the same stop (the nominal deck
       at ff with trtol 7, 35 s) stops at the same instant with other gmin, abstol or itl4 and with 1 TOhm shunts on
       the comparator's nodes, and finishes with 0.01 fF more on one node, so the stop follows the exact trajectory
       of the regeneration and no floating node or iteration limit. With trtol 3 (row 32) all five samples finish.
       The cause lies in ngspice: a retry after a rejected step starts the OSDI transistors from the rejected
       solution, the Newton iteration runs away to NaN and no later retry leaves it (failure note on the retried
       step that starts from a rejected solution). Minimum antenna diodes on the latch's outputs, whose built-in
       model limits its junction voltage, were tried as a circuit mend. A kilovolt iterate imposed on the same
       retry still ran to NaN with them, and a dantenna stopped the simulation on its own (failure note on the
       dantenna's current step), so none was taken. On the reworked sampler the second set of levels converts at
       every corner, and 8 of 50 mismatch samples stop in the conversion (Crossings of the ranges and the sweep
       around the carries); dc_error_mismatch stays open.
     - dc_error_mismatch, offset_mismatch; ``make levels`` and ``make mismatch``
   * - 27
     - At ff the loop, noise and cc benches reached their operating point only by ngspice's transient fallback,
       which left the MSB driver in a rejected bit's state. The 1 GOhm that holds X and Y was weaker than the
       leakage at 70 C. At ss with bcs passives Newton from zero failed as well.
     - the AC figures at ff came from a wrong state
     - 10 MOhm from X and Y to VX, and a nodeset on the held state (REF, VX, X, Y, b9). The benches print
       held_offset_mv, the summed offset of the held state from where a conversion leaves it. With the final
       sampler the loop bench's Newton stopped on a false point at ss and its transient fallback did not end in
       30 minutes; its ties are 1 MOhm since. The track bench's nodeset and the cc script's also set VIN and the
       bottom plates, after their operating points failed at ss (failure notes on the hold resistance and on the
       track bench at ss).
     - loop_operating_point, noise_operating_point (loop, noise); tracking_rise, tracking_fall (track)
   * - 28
     - The code at level 991 read 994 at tt, 1000 at ss and 986 at ff, a gain error of the buffer's offset and loop
       gain that no row reported.
     - missing figure for users
     - The adc bench prints gain_error_pct from the endpoint line, beside offset_lsb.
     - adc bench output (reported in the README)
   * - 29
     - The track bench drove REF from an ideal 100 Ohm source and replaced the comparator by 250 fF, leaving out its
       5 pF balance capacitor on Y.
     - tracking rows judged on a load that the macro does not have
     - The track bench runs on the analog top level with the buffer and the comparator, and the controls through
       kit buffers on VDDD.
     - tracking_rise, tracking_fall (track)
   * - 30
     - The cc script kept a netlist reader of its own beside ``analysis/netlist.py``, and its device search took
       drain and source in the schematic's order, so on the extracted buffer it counted half of M5 (Q of 0.98).
     - wrong Q on the extracted buffer
     - One reader. The search takes drain and source either way round and finds M6 through its series switch.
     - pole_q (cc); tests of the device search
   * - 31
     - A clean-clone CI run took 30 minutes, not the 17 the README gave.
     - risk to the CI time
     - Measured again on a clean clone with the drawn buffer in: 31 minutes, recorded in the README's CPU-time
       table. reltol 1e-3 in the power bench, kit buffers only on the analog nets of the controller's RTL
       boundary and the wake bench without its 0.5 ns step shortened it; reltol 1e-3 in the adc bench moved
       codes at ff and was not taken. Later, trtol 3 in the adc and wake benches (row 32) and the planted
       controller fault aimed at the logic bench took the clean-clone run to 16 minutes with the model bench, the
       logic bench and the flow added (failure note on the CI time).
     - the last line of ``.ci/run``
   * - 32
     - ngspice cuts trtol to 1 for any circuit with XSPICE devices, so the adc and wake benches integrate seven
       times tighter than the analog benches. trtol 7 saved a third of the adc run, but at ff it took the
       comparator's decisions at +0.41 and +0.13 mV the opposite ways to trtol 1, and with vntol 1e-7 against a
       stop the endpoint error at ff read 1.71 LSB. A run at trtol 1 and reltol 1e-5 gave the codes of the
       sign-off's setting (runs of the failure note on trtol in the adc bench, buffer extracted).
     - wrong codes at ff from a CI-time setting
     - trtol 3 in the adc and wake benches: the same codes as trtol 1 at every corner and mismatch sample, X - Y
       within 9 uV at every strobe, a fifth to a quarter less CPU time (failure note on trtol in the adc bench).
     - dc_error, dc_error_mismatch (adc); the runs of the failure note
   * - 33
     - The model's agreement first took the sampled offset of X against Y at each level from the same adc run
       that it is compared with, which reads the sampling bow and tracking memory back into the model level by
       level.
     - agreement shown by construction
     - One sampling offset, the mean over the levels, measured from X - Y before the strobes; the spread between
       levels (0.16 to 0.62 mV in the CI run of 669a2fd, buffer extracted) is printed as model_sampling_spread_mv and left for model_diff_lsb to show.
     - model_agreement (adc)
   * - 34
     - The buffer's Q fitted to REF's recovery after a DAC switch reads 1.22 to 1.25, against 0.56 to 0.67 from
       the closed form (CI run of 669a2fd, buffer extracted, other blocks schematic). The recovery overshoots and ends in a slow tail, so a two-pole step fits it with a residual
       of 5 to 6 % of its amplitude.
     - the model's settling term is an effective one
     - The model takes the fitted Q, w0 and the load that the droop implies, as its specification asks, and the
       model bench prints the fit's residual. The closed-form Q stays the one that pole_q judges.
     - buffer_q (model, stretch), pole_q (cc)
   * - 35
     - The model's comparator threshold is strobed in the adc bench's second deck with the comparator's clock node
       driven by a source and the macro's PD high, not through cmp_clk, its buffer and the comparator's own
       clock gate as in a conversion.
     - the threshold may differ from the clocked path by the edge's shape
     - Tried: cmp_clk driven through the controller's output buffer with PD low. At ff two of the eight strobes
       around the threshold were still undecided at the read, and the offset deck of mismatch sample 4 stopped in
       ngspice, so the driven clock node stays. The threshold less the kick of the run's own strobes puts the
       model within 1 LSB of the transistor codes at every corner and sample.
     - model_agreement (adc); `signoff sim signoff/rodwakesar.toml adc` at the three corners and five samples
       with the other deck, commit bd4276c
   * - 36
     - The adc bench at ff read the sampled offset of X against Y as 2.77 mV, and the conversion's offset moved
       from -1.10 LSB at tt to -2.90 LSB at ff. With the comparator's balance capacitor Y holds about 8 pF, but its
       reset switch was still 3/8 of X's, and VX swung by up to 215 mV while the switches' gates moved.
     - offset, and the margin of dc_error at ff
     - Reset switches at half size, still 8:3 with equal fingers. Equal switches gave 9.3 mV and the VX decap
       4.1 mV at ff in the same sampling deck. The sampled offset reads -0.05, +0.18 and -0.05 mV at tt, ss and ff
       (failure note on the reset injection split).
     - model_sampling_offset_mv (adc), sampling_bow (sample)
   * - 37
     - pd_current read 195.7 nA at ff against 200 nA, and the drawn core may only add junctions and wells to it.
       The pd bench's list of leakers names devices that only pass another device's leakage along.
     - thin margin on pd_current
     - A budget from the current into VDDA device by device: the DAC's enable chain and bit logic took 78 nA,
       mostly through nmos devices 0.5 um long and pmos devices 0.13 um long that are off in power-down, since in
       this kit a long nmos and a short pmos leak most. Those devices resized, and the sampler's pmos track gate
       header halved: 148.1 nA at ff (failure note on the power-down current).
     - pd_current, pd_floating (pd)
   * - 38
     - The conversion adds about 0.2 LSB to the bow at ff below mid-scale. X loses charge through the comparator's
       input device while the comparator evaluates, steeply more when X sits high (0.2 fC a strobe with X 0.4 V
       above VX), and inputs below mid-scale hold X high in most of their trials.
     - limits SNDR on transistors at ff
     - Open. The cure lies in the comparator, whose gate area and evaluation phase set the loss (failure
       note on the bow at ff).
     - the sampling deck with and without strobes; a sine of 48 conversions on transistors at ff outside CI
       (60.21 dB after the rows 23 and 36, 57.73 dB before)
   * - 39
     - The model took one sampling offset for every level (row 33). It left out the sampled input's bow and lag,
       which change with the input, and the comparator's draw on X while it evaluates, so at ff its SNDR on the 48
       samples of the transistor sine read 60.34 dB against the transistors' 57.73 dB, and 60.16 dB on its long
       record against the specification's 58 dB (the runs of the failure note on the model's sampled error and
       strobe loss, on the circuit of b4edd3d, buffer extracted, other blocks schematic).
     - the sndr row judged on an optimistic model
     - The model takes the sampled error and lag as functions of the input, from sixteen sampling events of the
       analog top level at its corner (eight levels, rising and falling), and the comparator's draw on X as a
       function of X - Y, from the comparator alone (failure note on the model's sampled error and strobe loss).
       Its short records convert the transistor sine at the instant where trk falls, without noise or mismatch,
       as the transistor run does.
     - sndr (model); the model bench's sine48_sndr_db beside ``make sine48`` in the datasheet
   * - 40
     - The comparator's threshold rises with the share of the array on REF, by 0.84 mV at X at ff from no plate to
       every plate: at the speed of the comparator's kick REF is not ground, so the kick moves X further when more
       plates sit on REF (model bench of commit 803a27a on the circuit of b4edd3d).
     - bows the transfer curve at ff
     - The model takes the threshold as a table over the share of the array on REF, measured on the analog top
       level. With four DAC states the model's SNDR at ff read 57.93 dB on the circuit of b4edd3d. The rise is not
       linear in the share, and with four states the model's 48 codes of the transistor sine at ff read 1.33 dB
       above the transistors', so the bench measures five states (codes 0, 512, 768, 896 and 1023) to 25 uV: 0.83
       dB above at ff and 0.55 dB at tt, and SNDR 59.30, 59.46 and 58.43 dB at tt, ss and ff on the reworked
       sampler (CI run of fd8eff6; failure note on SNDR with the threshold's rise). The rise itself is left in the
       circuit with row 38.
     - sndr (model)
   * - 41
     - The sine bench handed its deck to the adc bench by reassigning the adc bench's deck builder for one call, so
       the adc bench's behaviour depended on a caller's state.
     - a bench that another can change
     - The adc bench's deck builder takes the input source as an argument, stepped levels by default, and the sine
       bench passes its sine.
     - tests of the sine bench's deck and of the stepped default
   * - 42
     - On the reworked sampler two sampling events and one threshold state of the model bench at ss found no
       operating point: ngspice's gmin and source stepping each ended in NaN, which the compiled transistors reach
       in a Newton iteration that starts far from the solution. The clean-clone CI run of cf00cf4 failed there.
     - a sign-off bench that cannot run
     - Every sampling event starts from the node voltages of the tracking state's operating point, and every
       threshold state from those of REF, VX, X, Y and the DAC (failure note on the sampling events' operating
       point). With the planted DAC fault the blocks deck's offset sweep found no operating point at ss, so the
       comparator's static offset is swept on the comparator alone.
     - sndr (model) at the three corners, and the planted DAC fault that it catches
   * - 43
     - sampling_bow read 0.334 LSB at ff against the project's 0.3. The plan's 2 pF decap on VX met it at
       0.296 LSB but raised pole_q at ff to 0.695, against the plan's band of 0.58 to 0.66.
     - thin margin on dc_error and SNDR at ff
     - The bow cut at its sources in the sampler (rows 23 and 36): 0.125 LSB at ff on the sample bench (CI run of
       fd8eff6, buffer extracted, other blocks schematic). The decap
       was not taken, since with the half-size reset switches it moved the bow only from 0.215 to 0.208 LSB and
       raised the offset of X against Y to 1.2 mV, so Cc and the drawn buffer stay as they were. pole_q reads 0.621,
       0.556 and 0.672 at tt, ss and ff (CI run of fd8eff6) and 0.682 at ff with VDD at 1.08 V (the cc bench with
       ``--at vdd=1.08`` in the failure note on the cc bench at ss), buffer extracted, other blocks schematic, inside the specification's 0.5 to 0.707 and outside the plan's band at ss and ff. Cc alone cannot put
       every corner in the band: ss sits below it and ff above it, and a change of Cc moves Q the same way at
       every corner.
     - sampling_bow (sample), pole_q and q_c1 (cc), phase_margin (loop)
   * - 44
     - Wake-up figures of REF and the VREF pin named neither settled power-down nor clock phase; the hold read
       150 kOhm.
     - figures without conditions
     - Both conditions named; hold about 180 kOhm, time constant about 5.5 us.
     - ref_settle_stretch (wake)
