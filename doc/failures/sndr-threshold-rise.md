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

## Since: the sampler's rework, and seven states
On the reworked sampler (half-size reset switches, model bench of commit b5dd239) the SNDR reads 59.21, 59.45 and
58.24 dB at tt, ss and ff, so the row is met, 0.24 dB above the limit at ff. The model's 48 codes of the transistor
sine then read 61.54 dB at ff against the transistors' 60.21 dB (`make sine48`), 1.33 dB apart: 5 of the 48 codes
differed by one, four of them model-high in the upper half (674 to 965). The model bench's run folder replayed in
Python, with the model's table given three more states measured by hand on the old circuit at ff (codes 256, 768
and 896), left 2 codes apart and 61.04 dB, so the linear interpolation between the MSB alone and every bit on REF
was the larger part of the difference. A REF 0.2 mV higher in the model left 3 codes apart, and an offset 0.15 mV
lower 4; neither has a cause in the circuit, since the transistor run's REF at the strobes equals the model's to
1 uV.

The threshold deck then measured seven states, codes 0, 256, 512, 511, 768, 896 and 1023. At ff it read 0.150,
0.178, 0.350, 0.342, 0.584, 0.755 and 0.987 mV. The model's 48 codes then differed from the transistors' in 2 codes at
ff (61.04 dB against 60.21 dB) and 5 at tt (62.22 dB against 61.67 dB), and the SNDR of the long record read 59.21,
59.46 and 58.21 dB at tt, ss and ff (model bench of commit 741b2f1). The threshold deck took about 190 s a corner,
against about 100 s for four states, and the clean-clone CI run of that code took 28 minutes. The same run folders
replayed with the table cut to five states (0, 512, 768, 896 and 1023) gave the same 48 codes at tt and ff, and
without 896 as well 4 codes apart at ff (60.97 dB). A run of the bench with those five states and its last step of
50 uV read 61.37 dB at ff, 1.16 dB above the transistors: the thresholds at 768 and 896 moved by 23 and 29 uV
between runs, inside the 50 uV brackets, and that alone moves codes of the short record. The deck now measures the
five states with a last step of 25 uV, one more strobe a state, and reads 0.145, 0.368, 0.590, 0.747 and 0.985 mV at
ff. The model's 48 codes then differ from the transistors' in 2 codes at ff (61.04 dB against 60.21 dB) and 5 at tt
(62.22 dB against 61.67 dB), and the long record reads 59.30, 59.46 and 58.43 dB at tt, ss and ff (model bench of
commit c348b58). With the planted DAC fault, the termination unit on the LSB's plate, the bench with five states and
50 uV steps read 54.73, 54.92 and 54.39 dB, so the sndr row catches it.

## Runs
`signoff sim signoff/rodwakesar.toml model --corner C -j 1` at the three corners on commit 803a27a (circuit of commit
b4edd3d, buffer extracted, other blocks schematic), 26 December 2026, for the thresholds and the SNDR; the figures
before are the model bench of commit f5bf5df on the same circuit. The states 256, 768 and 896 and the run with
1 uF on REF were copies of the threshold deck at ff with seven strobes a state, run by hand in build/.

The runs of the section on the sampler's rework: `signoff sim signoff/rodwakesar.toml model --corner C` at the
three corners on commits b5dd239, 741b2f1 and c348b58, and on the code of c348b58 with a last step of 50 uV, three
at a time; `signoff sim sweeps/sine.toml sine48 --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C -j 3` on the circuit
of b5dd239 for the transistors' 48 codes; the replays of the model bench's run folders in Python, by hand in build/,
with the model's table cut or given more states. Buffer extracted, other blocks schematic, 26 December 2026.

