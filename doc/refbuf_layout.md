# Reference buffer layout

![refbuf layout](refbuf_layout.png)

The reference buffer, its constant-gm bias, Cc and the vrefin filter are drawn by layout/refbuf.py from the kit's
PCells (library SG13_dev) into build/layout/refbuf.gds (`make layout`). The cell is 239.8 um by 58.9 um (14,121 um2). Device
sizes, resistors and capacitors are set in the tables at the top of the script, and a finger width follows from the
total width and the number of fingers.

## Floorplan

The NMOS devices and both poly resistors sit in a lower row over a continuous substrate tie, and the PMOS devices sit
in an upper row inside one NWell under a continuous well tie. Every device brings its source and drain nets out on
Metal2 rails below it and its gate nets on Metal2 rails above it. Each rail rises on Metal3 to its own Metal4 track in
the channel between the rows. The two rows use alternate 1.2 um columns for these risers, so they never meet. Cc and
the vrefin filter are cap_cmim devices right of the PMOS row, over the resistors, with their top plates (n1 and vrefin)
brought out on TopMetal1 and their bottom plates (ref and vssa) on Metal5 tabs.

| Group | Arrangement |
|---|---|
| M1/M2 (xm1, xm2) | one finger an instance, ABBAABBA, a dummy at each end |
| M3/M4 (xm4, xm3) | ABBAABBA, a dummy at each end |
| beta multiplier pair (xmna, xmnb, K = 4) | BBABB, common centroid, a dummy at each end |
| beta multiplier mirror (xmpa, xmpb) | AB, a dummy at each end |

Dummies have gate, source and drain on their row's rail (vssa or vdda), so LVS drops them.

## Ports

Every port is labelled on its Metal4 track in the top cell.

| Port | Net |
|---|---|
| vdda, vssa | supplies, also the well and substrate ties |
| pd, ref_en | power-down and the wake-up release |
| vrefin | filtered reference input, top plate of the 5 pF filter |
| ref, fb | buffer output and the feedback input (M2's gate) |

## Results

Figures come from the extracted layout (Magic, capacitance only) in the run
`signoff run signoff/refbuf.toml` of the final tree, with the wake-up devices (xm6sw at M6's drain, xmpd to nhold,
xrhold) and the tail switch node's keeper xmk7.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | clean |
| LVS | match |
| wiring capacitance | 505 fF in all |
| phase margin under the macro's load on REF (refbuf_loop) | 74.0 deg at tt, 75.6 deg at ss, 71.7 deg at ff |
| LU.b, largest distance of N+ area to a substrate tie | 5.34 um (limit 20 um) |
| Metal2 to Metal5, space margin beside a line wider than 0.39 um | 1.56 um |
| Metal2 to Metal5, space margin beside a line wider than 10 um | 10.2 um |
| Metal1 and TopMetal2 wide-line space | no qualifying pair within 20 um |

The rules bench (layout/rules.py) reports a margin of 20 um, its search distance, where no pair of lines qualifies.

## CI time

The refbuf configuration runs in 82 s on one core: DRC 19 s, LVS and extraction 20 s, the loop bench at three corners
and the rules bench 78 s, the layout fault 3 s, with some checks run side by side. In the macro's configuration, a single
`signoff sim` of a bench takes about 10 s longer with the drawn buffer, which is the time of its LVS and extraction
(loop at tt: 19.2 s against 9.5 s on the schematic).
