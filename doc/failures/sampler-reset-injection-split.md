# X and Y reset switches inject unequally per farad

## Seen
With the X and Y reset switches sized 8:3 like C_X and C_Y, the track bench still found X 1.0 mV (ss), 1.8 mV (tt)
and 4.2 mV (ff) above Y, input-referred, after the sampling instant. Just after the switches open and before the
track switches open, X and Y have both moved by about 4 mV, but the charge left on X is only about a third of
the per-farad charge left on Y.

## Cause
At the turn-off edge (about 100 ps) X does not look like 8.5 pF to ground. Its plates reach ground only through the
track switches and the input node, which is held by 5 kOhm and well under 1 pF, so X presents an estimated 1.5 pF
and pushes most of its switch's channel charge into VX. C_Y is a plain capacitor to VSSA and keeps most of its share.
Equal size per farad matches only the overlap feedthrough and the fast-edge limit, not the channel-charge split.

## Status
The difference is an offset. Over 0 to 0.9 V it changes by 40 uV at tt and ss and by 0.17 mV at ff, 70 C. At ff,
0.12 mV of that is already there at the sampling instant, where the input level changes the conductance and junction
capacitance of the track switches seen from X, and about 0.05 mV comes from leakage during the conversion. It is left
as part of the untrimmed offset. Its value depends on the capacitance of the input node, so the top level's pad and
source set it.

## Runs
The track bench at tt, ss and ff on the schematic during the first cut. After the sampler's power-down rework the
track bench reads X 2.5 mV (tt) and 1.2 mV (ss) above Y (`signoff sim signoff/rodwakesar.toml track --corner C`,
schematic).
