# SNDR on the model misses 58 dB at ff once the comparator's threshold follows the array on REF

## Seen
With the comparator's threshold measured on the analog top level at four DAC states, the model bench reads an SNDR
of 57.93 dB at ff_1p32V_70C against the specification's 58 dB, where it read 58.55 dB with one threshold for every
state. THD is -61.9 dB and the largest INL of the model's draw 0.82 LSB (-63.5 dB and 0.61 LSB before). The typical
and slow corners keep their margin.

| Model bench | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C |
|---|---|---|---|
| threshold at X with no plate on REF | 0.110 mV | 0.066 mV | 0.136 mV |
| threshold with the MSB alone on REF | 0.249 mV | 0.182 mV | 0.355 mV |
| threshold with every bit but the MSB on REF | 0.245 mV | 0.196 mV | 0.346 mV |
| threshold with every bit on REF | 0.760 mV | 0.517 mV | 0.975 mV |
| SNDR, 4096 samples, before (one threshold) | 59.72 dB | 60.08 dB | 58.55 dB |
| SNDR, 4096 samples, with the threshold's rise | 59.43 dB | 59.92 dB | 57.93 dB |

## Cause
The threshold rises with the share of the array's capacitance on REF, by 0.84 mV at ff from no plate to every plate,
which is about one LSB at X. The rise is not linear in the share. Three more states measured by hand at ff read 0.203,
0.571 and 0.715 mV at codes 256, 768 and 896, so most of it comes in the upper half, where it bows the transfer
curve instead of only changing its gain. Which bits are on matters little: the MSB alone and every other bit differ by
9 uV at ff, 4 uV at tt and 15 uV at ss.

The rise comes through REF. The same deck with an ideal 1 uF from REF to ground reads 0.136, 0.166 and 0.19 mV at
codes 0, 512 and 1023. At the speed of the comparator's kick the plates on REF reach ground only through REF's own
decap and the buffer, so the kick's charge moves X further than with the plates on VSSA, and Y, which sees no plate,
does not follow.

## Fix
None yet. The circuit is not changed here: the kick of the comparator's input pair at the start of evaluation, or
REF's impedance at the kick's speed as X sees it, sets the rise. sndr at ff stands in the list of open items.

## Runs
`signoff sim signoff/rodwakesar.toml model --corner C -j 1` at the three corners on commit 803a27a (circuit of commit
b4edd3d, buffer extracted, other blocks schematic), 26 December 2026, for the thresholds and the SNDR; the figures
before are the model bench of commit f5bf5df on the same circuit. The states 256, 768 and 896 and the run with
1 uF on REF were copies of the threshold deck at ff with seven strobes a state, run by hand in build/.
