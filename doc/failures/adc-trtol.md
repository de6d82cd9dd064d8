# ngspice's default trtol in the adc bench moved codes at ff

## Seen
ngspice cuts trtol from 7 to 1 for any circuit that holds an XSPICE device ("Reducing trtol to 1 for xspice 'A'
devices"), so the adc and wake benches, with the controller in Icarus behind its bridges, run at a truncation-error
tolerance seven times tighter than the purely analog benches. `set xtrtol=7` restores the default. It was tried for
CI time on decks of the adc bench's run folders, run by hand with X and Y saved:

| Corner | CPU time, trtol 1 | CPU time, trtol 7 | X - Y at the strobes, largest change | Codes |
|---|---|---|---|---|
| tt_1p20V_27C | 473 s | 335 s | 14.6 uV | one level moved by one (168 to 169); trtol 3 took 382 s, 6.5 uV and the same codes |
| ss_1p08V_0C | 422 s | 281 s | 3.5 uV | the same |
| ff_1p32V_70C | 419 s | stopped at 4.881 us | 2.4 uV up to the stop | |

The wake bench at tt with trtol 7 read its first code as 512 against 511 and every other figure within 0.1 mV. With
vntol 1e-7 added against the stop at ff (failure note on the stopped mismatch sample), the ff run finished, but six
of its eight codes moved by one (30 166 302 439 574 711 848 985 against 29 165 302 438 575 712 849 985), and the
endpoint-fitted error read 1.71 LSB against 0.71 LSB, over the specification's 1.5 LSB.

## Cause
The regeneration is integrated too coarsely at trtol 7. X - Y before each strobe moved by at most 2.4 uV at ff, yet
decisions changed. In the first conversion, X - Y was +0.411 mV at the ninth strobe with trtol 1 and the comparator
took it as high, while at +0.415 mV with trtol 7 it took it as low; in the sixth conversion the two runs disagreed
at +0.137 and +0.130 mV the other way round. No fixed threshold fits the trtol 7 decisions, while the trtol 1
decisions fit one between +0.14 and +0.41 mV (the comparator's offset at ff with its kickback). A run of the same ff
deck at trtol 1 and reltol 1e-5 gave the same eight codes as the sign-off's reltol 1e-4, with X - Y within 8 uV at
every strobe (667 s of CPU time), so the sign-off's setting is converged and trtol 7 is the one that errs.

## Fix
The adc and wake benches set trtol to 3 (`set xtrtol=3`). At every corner and in every mismatch sample the eight
codes equal those of trtol 1, and X - Y before the strobes moved by at most 9 uV (ff), 6.5 uV (tt) and 2.5 uV (ss).
A run takes a fifth to a quarter less CPU time (314 against 419 s at ff, 327 against 422 s at ss, 382 against
473 s at tt, on a loaded machine). Mismatch sample 4, which stops at trtol 1, finishes at trtol 3 with an
endpoint error of 0.57 LSB (failure note on the stopped mismatch sample). The wake bench at trtol 3 read the same
first codes at the three corners as the CI run of commit 640b767, and its REF and VREF figures within 0.01 mV.

## Status
Closed with trtol 3. The margin of the endpoint error at ff against numerical settings is thin in the sense above:
a decision that lands between +0.14 and +0.41 mV goes whichever way the integration of the regeneration takes it.

## Runs
Decks of the adc bench's run folders (`signoff sim signoff/rodwakesar.toml adc`, tt and its sample 4, and the
headers of ss and ff), run by hand with `set xtrtol=1`, `3` or `7`, with X and Y saved (26 December 2026). The
wake bench with `set xtrtol=7` through a scratch copy of the configuration, and with `set xtrtol=3` through
`signoff sim signoff/rodwakesar.toml wake`. The adc bench with trtol 7 and vntol
1e-7 through `signoff sim` at the three corners and five samples (tt nominal stopped at 15.88 us). The decks of
the five samples of that run with trtol 3 and without vntol, by hand.
