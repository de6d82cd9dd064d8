# No operating point for the cc bench at ss with both load states in one deck

## Seen
With the sampler's reset switches at half size and the DAC's power-down devices resized, `signoff sim
signoff/rodwakesar.toml cc --corner ss_1p08V_0C` stopped in its operating-point deck: gmin and source stepping
failed and the transient fallback ended in "Timestep too small", with ngspice naming the MSB copy's vref node. The
loop bench, the track bench and the cc bench at tt and ff solved as before.

## Cause
The deck holds two copies of the analog top level, one in the MSB trial and one tracking, in one matrix. Each copy
alone solved at once by dynamic gmin stepping, from the same run folder's deck with the other copy taken out, and
both copies together solved with either the old sampler or the old DAC. So no node is left without a DC path: at
0 C on the slow corner the joint Newton path of the two copies is simply marginal, and the change of two blocks
tipped it.

## Fix
The cc script writes one operating-point deck and one capacitance deck for each load state (cc_op_msb.sp,
cc_op_track.sp, cc_ac_msb.sp, cc_ac_track.sp) and merges what they print. The circuit and the nodesets are the same
as before. A test holds the operating-point deck of one state to its own copy. The bench then read pole_q 0.556 at
ss (tracking state, 0.598 in the MSB trial), 0.621 at tt and 0.672 at ff, and 0.682 at ff with VDD at 1.08 V.

## Runs
`signoff sim signoff/rodwakesar.toml cc --corner C` at the three corners, and at ff_1p32V_70C with `--at vdd=1.08`,
before and after; the run folder's cc_op.sp at ss with one copy removed, and with the old sampler or the old DAC in
its cells file, run by hand. Buffer extracted, other blocks schematic.
