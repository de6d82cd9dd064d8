# CI above 30 minutes with the drawn buffer in

## Seen
The landing CI of commit 917ae7f ran 60 minutes, 30 of them in the loop bench at ss, which timed out (failure note
on the hold resistance). With that mended, a clean-clone run of `.ci/run` on commit acad696 (26 December 2026,
`HOME=` and `CI=true`, with four runs of the carry sweep beside it at nice 19) printed `ci: 32 minutes`: the
build and the buffer's own sign-off about 1 minute, the spec group 24.7 minutes and the faults group 7.2 minutes.

## Cause
CPU time, most of it in the PSP model. A profile of the adc deck (perf, 20 s of its transient) put 57% of the time
in psp103.osdi and 16% in libm under it; the rest is ngspice's own load and solve. signoff runs eight simulations at
a time and starts the eight adc runs (three corners and five mismatch samples) first, so they fill every slot for
their 13.7 minutes (wake-up and eight conversions, 34.5 us of transient, each run on one core). Only then do the
other 31 runs start, and the last of them (pd, wake and sample) end 11 minutes later. The faults group reruns the
wake bench at three corners for the planted controller fault, 7 minutes of which only three cores are busy.

## Attempts
1. reltol 1e-3 in place of 1e-4 for the adc bench: a third less CPU time, but two codes at ff moved by one (failure
   note on reltol in the adc bench). Not taken.
2. reltol 1e-3 for the power bench alone, whose figure is an average current: 271.2 against 270.0 uW at tt, a third
   less CPU time. Taken.
3. Kit buffers only on the controller's nets that meet the analog blocks in the RTL boundary: 60 fewer transistors
   of 511 in the adc deck, and the same codes at the three corners. Its saving was not timed on its own; the adc
   runs took 13.7 minutes in the run above. Taken.

4. ngspice's default trtol of 7 in the adc and wake benches, in place of the 1 that ngspice sets for any circuit
   with XSPICE devices: a third less CPU time, but the ff run stopped, and with vntol 1e-7 against the stop its
   endpoint error read 1.71 LSB (failure note on trtol in the adc bench). Not taken. trtol 3 gave the codes of
   trtol 1 at every corner and sample in a fifth to a quarter less time. Taken.
5. The planted controller fault aimed at the logic bench, which catches it in about a second, in place of the wake
   bench at three corners (about 6 minutes each, the longest runs of the faults group). Taken.

## Since
The wake bench no longer needs its 0.5 ns maximum step (failure note on the wake bench's stop), which took each
wake run from about 7.2 to 5.9 minutes. A clean-clone run of `.ci/run` on commit 640b767, with nothing else on the
machine, printed `ci: 31 minutes`: spec group 25.0 minutes (the adc runs 13.6 to 14.3, then the pd runs the last
to end), faults group 5.3.

## Status
Closed. Clean-clone runs of `.ci/run` on commits ff669ff and 669a2fd (26 December 2026, 8 cores, nothing else
running), with the model bench, the logic bench and the flow added, printed `ci: 16 minutes`, and those on commits
007c182 and e1036f5 printed `ci: 18 minutes` (fc88fd9: 16). In the run of 669a2fd: the spec group about
12 minutes, with the eight adc runs at 5.6 to 5.9 minutes each at trtol 3, and the faults group about 3 minutes.
The adc runs at trtol 1 took 13.6 to 14.3 minutes in the run of 640b767, which was made in an earlier session on a machine of the
same kind, so the saving of trtol 3 and the one of the machine are not told apart by these runs; the hand runs of
the failure note on trtol in the adc bench put trtol 3 at a fifth to a quarter less CPU time on one machine.
