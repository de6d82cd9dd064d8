# Buffer pole Q below its limit at ss

## Seen
After the sampler's VX divider was lowered to 1.9 kOhm and the comparator gained its 5 pF balance capacitor, the cc
bench gave Q = 0.497 at ss_1p08V_0C in the tracking state, under the specification's 0.5, and 0.53 to 0.60
elsewhere.

## Cause
The divider now takes about 105 uA from REF, so M5 runs at a higher current and g_m5 rose from 2.1 to 2.5 mS at ss.
Q falls as g_m5 grows (Q goes as sqrt(g_m5 g_m1) / (g_m5 - g_m1)), and Cc had been sized for the lighter divider.

## Fix
Cc was sized again with the cc bench, which gives 3.6 to 3.8 pF for Q = 0.62 in the MSB trial over the three
corners. Cc is now 3.7 pF (49.6 um square), and Q is 0.548 (ss), 0.585 (tt) and 0.664 (ff), in the worse load state
of each corner. Phase margin stayed between 72 and 76 degrees.

## Runs
The cc and loop benches at every corner on the schematic (`signoff sim signoff/rodwakesar.toml cc|loop --corner C`)
when Cc was sized again. After the sampler's power-down rework, the whole run of 25 December 2026 gives Q 0.583,
0.546 and 0.662 and phase margin 74.2, 75.9 and 71.9 degrees at tt, ss and ff (schematic).
