# The wake bench stops with "Timestep too small" at tt

## Seen
With the sampler's power-down hold state in place, the wake bench at tt_1p20V_27C stopped at 5.385 us with
ngspice's "Timestep too small" (step 1.25e-21 s, cause unrecorded). The stop repeats exactly when the deck is run
again from its run folder.

## Cause
At that instant the comparator is regenerating in the ninth decision of the first conversion, 9 ns after its clock
rose, with 1.4 mV between X and Y and its outputs at 0.96 V and 0.84 V. No logic event falls there, and nothing
in the sampler moves during the bit cycles. It is the same stop as in the mismatch sample of the adc bench (see the
failure note "A mismatch sample of the adc bench stops with Timestep too small"). The hold state changed the
charge that the reset switches inject, so the residue at that decision moved, and the comparator's regeneration
now crosses the point where the simulator gives up. The cause in the simulator is not found.

## Fix
The wake bench runs with a maximum step of 0.5 ns instead of 1 ns, which carried the same deck past the stop. The
step hides the stop rather than removing it, so the note stays open beside the adc bench's.

## Since
With the sampler's final pull-up order and the controller's RTL boundary without its unused kit buffers, the wake
bench ran to the end with its default step of 1 ns at tt, ss and ff, and with the planted controller fault at all
three (`signoff sim signoff/rodwakesar.toml wake` on a clone of commit 918b2fe with the 0.5 ns step taken out, and
on a copy with the fault's patch applied: 5.2 to 5.4 minutes a run against 7.1 to 7.3). Its figures moved by under
0.03 mV (vref_wake_mv 1.095 against 1.084 mV at tt). The bench runs at 1 ns since, so it no longer hides the stop;
the stop itself is not explained and stays open beside the adc bench's.

## Runs
`signoff sim signoff/rodwakesar.toml wake --corner tt_1p20V_27C` on the schematic, and its deck run again to 5.6 us
from the run folder with a maximum step of 1 ns (stopped) and 0.5 ns (passed).

## Cause found
The stop lies in ngspice (failure note "The stop in the comparator's regeneration: a retried step that starts from
a rejected solution"): after a rejected step during the regeneration, the retry starts the kit's OSDI transistors
from the rejected solution, whose latch decision has the wrong sign, the Newton iteration runs away to NaN, and no
later retry leaves it. The 0.5 ns step and the later circuit changes moved the trajectory past such a retry.
