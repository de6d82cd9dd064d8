# Tracking slow mode over budget with a 3 kOhm VX divider

## Seen
With the VX divider at 4.5 kOhm over 9 kOhm (3 kOhm Thevenin, about 67 uA) the track bench measured a slow tracking
mode of 86 ns at ss, 1.08 V, 0 C, and the full-scale step left 0.090 LSB (rising) and 0.095 LSB (falling) after
750 ns. The budget for the slow mode is 75 ns at ss.

## Cause
The charge of a full-scale step flows through the 5 kOhm source, the DAC and the X reset switch, and leaves through the
divider. C_Y hangs on VX through its own reset switch, so the divider also recharges about 3.2 pF, and the slow mode is
close to (R_source + R_switch) C_X + R_Thevenin (C_X + C_Y), not R_total C_X. At ss the capacitors and rppd are both
10% up.

## Fix
The divider is now 2.85 kOhm (rppd plus the 40 um enable switch) over 5.7 kOhm, a Thevenin resistance of 1.9 kOhm
and about 105 uA from REF. The slow mode is 73.4 ns (rising) and 73.9 ns (falling) at ss, and the step error is
0.026 and 0.028 LSB. The extra current comes out of the buffer's output stage, which carries the divider in place of
part of the sink's bias. The margin to 75 ns is small, so the top level's wire load on the plates and on VX must stay
near the estimates in the track bench.

## Runs
The track bench at ss_1p08V_0C on the schematic during the first cut. After the sampler's power-down rework the
whole run of 25 December 2026 gives a step error of 0.026 (rising) and 0.027 LSB (falling) at ss (schematic).
