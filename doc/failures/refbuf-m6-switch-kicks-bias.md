# M6's cut-off switch kicked the bias at ref_en

## Seen
With M6 cut by a switch at its source until ref_en, the startup bench at tt_1p20V_27C missed bias_startup with
580 ns against 500 ns, where it had been 75 ns. The bias current reached 95% within 7 ns of PD falling, then fell
to 35% of its final value when ref_en rose 500 ns later and took 80 ns to come back.

## Cause
Before ref_en M6's source floated up to about 0.45 V, one threshold below nbias, so M6 carried no channel. When
the switch closed, the source fell to VSSA and the channel under M6's 34 um2 of gate formed at once, drawing its
charge from nbias, which fell from 0.471 V to 0.384 V.

## Fix
The switch moved to M6's drain, between REF and M6, with the same size. M6's drain now rests on VSSA, so its channel
forms while the bias starts, and at ref_en the drain only rises into saturation. Run again by hand from the startup
bench's deck at tt, the bias reached 95% 104 ns after PD fell and stayed between 96% and 158% of its final current
at ref_en.

## Runs
`signoff sim signoff/rodwakesar.toml startup --corner tt_1p20V_27C` on the schematic, and its deck run to 2.5 us
from the run folder with nbias, M6's switch node and the bias current saved, once for each position of the switch.
