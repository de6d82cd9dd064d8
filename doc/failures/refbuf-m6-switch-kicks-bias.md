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
The switch moved to M6's drain, between REF and M6. M6's drain now rests on VSSA, so its channel forms while the
bias starts, and at ref_en the drain only rises into saturation, which pushes nbias up rather than down. At the
original 4 um the startup bench still read 499.96 ns at ss_1p08V_0C: the drain rose so fast that the displacement
current of the bench's monitor device took its reading to 93% for a fraction of a nanosecond, although nbias was
rising. At 1 um the edge is slower and the reading stays above 97% (deck run by hand at ss). The narrower switch
drops more of REF as a source follower (M6's drain sits near 0.26 V at ss), which leaves M6 in saturation.
bias_startup is now 104 ns at tt_1p20V_27C, 107 ns at ss_1p08V_0C and 116 ns at ff_1p32V_70C.

## Runs
`signoff sim signoff/rodwakesar.toml startup` at each corner on the schematic, and the bench's deck run to 2.5 us
from its run folder with nbias, M6's switch node and the bias current saved, for each position and width of the
switch.
