# The cc bench read Q of 0.98 on the extracted buffer

## Seen
With the drawn buffer in the macro's configuration, the cc bench at tt_1p20V_27C first stopped because no NMOS had
its drain on ref and its source on vssa, and then, once M6 was followed through its series switch, printed a gm5 of
1.34 mS and Q of 0.98. On the schematic with the same devices it printed a gm5 of 2.68 mS and Q of 0.623.

## Cause
Magic writes each finger's source and drain in whichever order it meets them, so in the extracted netlist four of
M5's eight fingers have vdda as their first terminal. The script picks devices by drain and source nets in the
schematic's order, so it counted only half of M5. M6 no longer reaches vssa directly, because the wake-up sequence
puts xm6sw between its source and vssa.

## Fix
The device search takes drain and source in either order, finds the input pair's drains as the ends of M1 and M2
away from their shared tail, and takes as M6 the NMOS with a channel terminal on ref other than the input pair, so
a series switch below it does not matter. The test case cc_refbuf_swapped holds both. A working copy with the same
two changes gave gm5 of 2.675 mS, C1 of 0.120 pF and Q of 0.625 (0.638 with C1 counted) at tt on the extracted
buffer.

## Runs
`signoff sim signoff/rodwakesar.toml cc --corner tt_1p20V_27C` with the extracted buffer, before and after the change
to the working copy, and the same with `--schematic`, on the buffer with the wake-up devices.
