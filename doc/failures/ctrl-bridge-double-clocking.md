# Controller clocked twice on every edge

## Seen
In the first co-simulation through signoff, ref_en rose at the first clock edge after PD fell instead of the
second, and READY came at the fourth edge instead of the eighth.

## Cause
The adc_bridge in front of the controller had two thresholds, 0.45 and 0.55 of VDDD. While a clock edge passed
between them the bridge reported an unknown level, so Icarus saw 0 to x and then x to 1, and each step counts as a
rising edge. Every flop clocked twice on every edge.

## Fix
The bridge now has a single threshold at half of VDDD (in_low equal to in_high), so each edge reaches Icarus as one
0 to 1 step. The wake bench's ready_clocks row, which counts CLK edges on the analog side, covers it.

## Runs
The wake bench through signoff during the first cut, on the schematic. ready_clocks is 8 at every corner in the
whole run of 25 December 2026.
