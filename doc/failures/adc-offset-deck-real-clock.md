# The comparator's threshold strobed through its own clock path did not decide

## Seen
The adc bench's second deck strobes the comparator for the model's threshold with its clock node (eval) driven by a
source while the macro's PD is high. A version that drove cmp_clk through the controller's output buffer with PD
low, so that the comparator's own clock gate makes eval, was run at the three corners and five samples (`signoff
sim signoff/rodwakesar.toml adc` on commit bd4276c). At ff two of the eight strobes around the threshold were still
undecided when the outputs were read, and the bench stopped; the offset deck of mismatch sample 4 stopped in ngspice.
At tt and ss it gave model_diff_lsb of 1, as before.

## Cause
Near its threshold the comparator regenerates slowly, and through the real clock path eval rises later, so at ff
the 35 ns window did not hold the decision for steps of 0.3 mV. The stop in sample 4 is the regeneration stop of
the failure note on the stopped mismatch sample.

## Fix
None kept: the deck drives the clock node again (commit fe3a5bd), and the design review keeps the difference as an
open finding.
