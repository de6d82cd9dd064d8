# The comparator stayed balanced in a transient at trtol 3 and above

## Seen
The model bench's threshold deck strobes the comparator on the analog top level through cmp_clk while a unit
capacitor on a source steps X around the threshold. Its first version ran at ngspice's own trtol of 7. At
ff_1p32V_70C, with no plate on REF, every strobe with X - Y from -0.14 to +0.40 mV left both latch outputs at
0.763 V for the whole 125 ns of evaluation, so dec kept its last decision and the strobes read a dead band of about
0.6 mV. With every plate on REF the band lay from +0.60 to +1.25 mV. Outside the band each strobe decided in 8 ns.

## Cause
The band is numerical. The same strobes with the step held to 0.1 ns all decided within 8.5 ns, turning between
+0.044 and +0.149 mV. Near the balance point the outputs move slowly at first, the step grows, and the gear method
then damps the latch's growing mode, so a balance that is unstable in the circuit holds in the simulation.

| Staircase of strobes at no plate on REF, ff | Strobes left balanced | Decision turns between |
|---|---|---|
| trtol 7, steps up to 2 ns, 14 strobes from -0.68 mV | 6, from -0.14 to +0.40 mV | |
| trtol 3, 9 strobes from -0.38 mV | 1, at +0.16 mV | +0.053 and +0.268 mV |
| trtol 2 | 0 | +0.057 and +0.165 mV |
| trtol 1 | 0 | +0.056 and +0.164 mV |
| trtol 7, steps up to 0.1 ns | 0 | +0.044 and +0.149 mV |

At trtol 1 a finer staircase still left one strobe balanced, 20 uV above the last one that decided. Such a strobe
reads the decision before it.

The adc and sine benches run at trtol 3. In the 48 transistor conversions at ff (run S48ff of the datasheet) one
strobe near the threshold changed X - Y by +0.17 mV over its evaluation, where every strobe that decided changed it
by +0.58 to +0.61 mV, which is the mark of a balanced evaluation. It is the last trial of code 836, with X - Y at
+0.67 mV, and its decision was carried over from the trial before. The threshold for its share of the array lies
at 0.65 mV between the states 768 and 896 measured by hand, or at 0.75 mV in the bench's table, so a decided
comparator could have given 836 or 837. The two undecided strobes of the failure note on the threshold strobed
through its own clock path are likely the same effect.

## Fix
The threshold deck runs at trtol 1, which took no longer than trtol 3 (37 s against 34 s for those nine strobes),
and reads its threshold from a bracket, so a strobe left balanced within a few tens of microvolts of the threshold
only narrows the bracket on the wrong side by that much. This is a question of accuracy and not a mend for a stop.
The adc and sine benches keep trtol 3, so a decision within about 0.1 mV of the threshold may still be read from the
one before it there.

## Runs
Hand-run copies of the threshold deck in build/ on the circuit of commit b4edd3d at ff_1p32V_70C, with the model
bench's header and cells of that corner (buffer extracted, other blocks schematic): a staircase of nine strobes in
steps of 0.11 mV at trtol 7 with steps up to 2 ns (14 strobes), at trtol 3, 2 and 1, and at trtol 7 with steps up to
0.1 ns, the latch outputs saved. The S48ff strobes were read from that run's waveforms.
