# X and Y reset switches inject unequally per farad

## Seen
With the X and Y reset switches sized 8:3 like C_X and C_Y, the track bench still found X 1.0 mV (ss), 1.8 mV (tt)
and 4.2 mV (ff) above Y, input-referred, after the sampling instant. Just after the switches open and before the
track switches open, X and Y have both moved by about 4 mV, but the charge left on X is only about a third of
the per-farad charge left on Y.

Later, with the comparator's 5 pF balance capacitor on Y and the power-down hold state in the sampler, the adc bench
at ff_1p32V_70C read the sampled offset of X against Y (model_sampling_offset_mv) as 2.77 mV, and the offset of the
conversion moved from -1.10 LSB at tt to -2.90 LSB at ff.

## Cause
At the turn-off edge (about 100 ps) X does not look like 8.5 pF to ground. Its plates reach ground only through the
track switches and the input node, which is held by 5 kOhm and well under 1 pF, so X presents an estimated 1.5 pF
and pushes most of its switch's channel charge into VX. C_Y is a plain capacitor to VSSA and keeps most of its share.
Equal size per farad matches only the overlap feedthrough and the fast-edge limit, not the channel-charge split.

A deck of one sampling event at the eight levels, with the DAC waiting at each level's code and X - Y read against
the charge that the plates imply, splits the 2.8 mV at ff into a drop of 4.7 mV on Y and of 1.9 mV on X. VX itself
holds only the switches' junctions and 60 fF of wire, so it swings from 85 mV below to 215 mV above its level while
the gates move (the nmos gates fall first, the pmos gates rise about 150 ps later), and X, behind its small
effective capacitance, follows VX more closely than Y does. The charge that each node keeps therefore depends on the
switch size and the edge more than on the ratio of the switches.

| Case at ff, one sampling event a level | X - Y after sampling | Y | X, per farad |
|---|---|---|---|
| 8:3 at the first cut's size (120 um and 160 um on X) | +2.81 mV | -4.71 mV | -1.90 mV |
| equal switches on X and Y, since Y now holds about 8 pF | +9.26 mV | -9.82 mV | -0.57 mV |
| 2 pF of cap_cmim on VX | +4.08 mV | -1.63 mV | +2.45 mV |
| 8:3 at half size | -0.15 mV | -1.54 mV | -1.69 mV |
| 8:3 at a quarter size | -0.38 mV | -0.55 mV | -0.93 mV |

## Fix
Both reset switches are at half their first size, still 8:3 with equal fingers (60 um and 80 um on X in 16 fingers,
22.5 um and 30 um on Y in 6), so the match keeps by construction in a drawn sampler. Their drivers keep their
size: halved with the switches, they slowed the edge and the offset at ff rose to 0.31 mV. A quarter size was not
taken: the track bench at ss found no operating point with it, and the half size already lengthens the
tracking slow mode at ss to 78 ns (tracking_rise 0.038 LSB, from 0.033).

| Sampled offset of X against Y | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_70C |
|---|---|---|---|
| before (adc bench, model_sampling_offset_mv) | | | 2.77 mV |
| before (sampling deck, mean over the eight levels) | +0.981 mV | +0.690 mV | +2.806 mV |
| after (adc bench, model_sampling_offset_mv) | -0.047 mV | +0.180 mV | -0.052 mV |
| after (sampling deck, mean over the eight levels) | -0.037 mV | +0.169 mV | -0.015 mV |

## Runs
The track bench at tt, ss and ff on the schematic during the first cut. The sampling deck is the sample bench's
deck of each corner copied from its run folder, with X, Y, VX and the input node read at each level, run by hand in
build/ and not kept in the tree. The adc figures come from `signoff sim signoff/rodwakesar.toml adc --corner C
--samples 0` on the final circuit. All runs have the buffer extracted and the other blocks as schematics.
