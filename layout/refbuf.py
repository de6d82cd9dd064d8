#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db

# device sizes: name, kind, drain, gate, source, total w (um), l (um), fingers
DEVICES = [
    ("xmpdi", "pmos", "pdb", "pd", "vdda", 0.5, 0.13, 1),
    ("xmndi", "nmos", "pdb", "pd", "vssa", 0.3, 0.13, 1),
    ("xm1", "nmos", "n1", "vrefin", "tail", 8, 0.13, 4),
    ("xm2", "nmos", "n2", "fb", "tail", 8, 0.13, 4),
    ("xm3", "pmos", "n2", "n2", "vdda", 8, 0.5, 4),
    ("xm4", "pmos", "n1", "n2", "vdda", 8, 0.5, 4),
    ("xm7", "nmos", "tail", "nbias", "ns7", 5, 2, 5),
    ("xm7sw", "nmos", "ns7", "pdb", "vssa", 4, 0.13, 2),
    ("xmk7", "nmos", "ns7", "pd", "vssa", 0.3, 0.13, 1),
    ("xm5", "pmos", "ref", "n1", "vdda", 56, 0.13, 8),
    ("xm6", "nmos", "nd6", "nbias", "vssa", 17, 2, 17),
    ("xm6sw", "nmos", "ref", "ref_en", "nd6", 1, 0.13, 1),
    ("xmpd", "pmos", "vrefin", "ref_en", "nhold", 4, 0.13, 2),
    ("xmoff1", "pmos", "n1", "ref_en", "vdda", 0.5, 0.13, 1),
    ("xmoff2", "pmos", "n2", "pdb", "vdda", 0.5, 0.13, 1),
    ("bias.xmpdi", "pmos", "bias.pdb", "pd", "vdda", 0.5, 0.13, 1),
    ("bias.xmndi", "nmos", "bias.pdb", "pd", "vssa", 0.3, 0.13, 1),
    ("bias.xmsw", "pmos", "sp", "pd", "vdda", 2, 0.13, 1),
    ("bias.xmpa", "pmos", "nbias", "pbias", "sp", 4, 1, 1),
    ("bias.xmpb", "pmos", "pbias", "pbias", "sp", 4, 1, 1),
    ("bias.xmna", "nmos", "nbias", "nbias", "vssa", 1, 2, 1),
    ("bias.xmnb", "nmos", "pbias", "nbias", "nr", 4, 2, 4),
    ("bias.xmswr", "nmos", "nrb", "bias.pdb", "vssa", 2, 0.13, 1),
    ("bias.xmoffs", "pmos", "sp", "bias.pdb", "vdda", 0.3, 0.13, 1),
    ("bias.xmoffr", "pmos", "nrb", "bias.pdb", "vdda", 0.3, 0.13, 1),
    ("bias.xmoffn", "nmos", "nbias", "pd", "vssa", 0.5, 0.13, 1),
    ("bias.xmoffp", "pmos", "pbias", "bias.pdb", "vdda", 0.5, 0.13, 1),
    ("bias.xmst1", "pmos", "sw", "vssa", "vdda", 0.15, 10, 1),
    ("bias.xmst0", "pmos", "st", "pd", "sw", 0.3, 0.13, 1),
    ("bias.xmst2", "nmos", "st", "nbias", "vssa", 1, 0.5, 1),
    ("bias.xmst3", "nmos", "pbias", "st", "vssa", 0.5, 0.13, 1),
    ("bias.xmst4", "nmos", "st", "pd", "vssa", 0.3, 0.13, 1),
]

# resistors: name, kind, ends, w, l (um); capacitors: name, top plate, bottom plate, side (um)
RESISTORS = [
    ("bias.xrs", "rppd", ("nr", "nrb"), 0.5, 50),
    ("xrhold", "rhigh", ("nhold", "ref"), 0.5, 55),
]
CAPACITORS = [
    ("xcc", "n1", "ref", 49.6),
    ("xcf", "vrefin", "vssa", 57.7),
]

# placement, left to right; a pattern interleaves two matched devices finger by finger with dummies at its ends
NMOS_ROW = [
    ("match", "xm1", "xm2", "ABBAABBA"),
    "xm7", "xm7sw", "xmk7", "xm6", "xm6sw", "xmndi",
    ("match", "bias.xmna", "bias.xmnb", "BBABB"),
    "bias.xmswr", "bias.xmoffn", "bias.xmst2", "bias.xmst3", "bias.xmst4", "bias.xmndi",
    "bias.xrs", "xrhold",
]
PMOS_ROW = [
    ("match", "xm4", "xm3", "ABBAABBA"),
    "xm5", "xmpdi", "xmoff1", "xmoff2", "xmpd",
    ("match", "bias.xmpa", "bias.xmpb", "AB"),
    "bias.xmsw", "bias.xmoffs", "bias.xmoffr", "bias.xmoffp", "bias.xmst1", "bias.xmst0", "bias.xmpdi",
]
PORTS = ["vdda", "vssa", "pd", "ref_en", "vrefin", "ref", "fb"]

# channel tracks, bottom to top; the capacitor plates' nets are kept apart
TRACKS = [
    "vssa", "ref", "nbias", "tail", "ns7", "nd6", "pdb", "bias.pdb", "pd", "ref_en", "n2",
    "vrefin", "fb", "nr", "nrb", "st", "sw", "pbias", "sp", "nhold", "n1", "vdda",
]

# wiring grid: every wire and pad is 0.3 um wide on a 0.6 um pitch; the two rows tap the channel on
# alternate 1.2 um columns, so their M3 risers never meet
PITCH = 0.6
WIRE = 0.3
COLUMN = 1.2
GAP = 0.6

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m4pin": (50, 2), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}


def load_kit():
    klayout_path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    technology = db.Technology()
    technology.load(str(klayout_path / "tech/sg13g2.lyt"))
    db.Technology.register_technology(technology)
    sys.path += [str(klayout_path / "python"), str(klayout_path / "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401


def um(value):
    return f"{value:g}u"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("refbuf")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, lower, x, y):
        cut, upper = {"m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4"), "m4": ("via4", "m5")}[lower]
        self.square(cut, x, y, 0.095)
        self.square(lower, x, y, WIRE / 2)
        self.square(upper, x, y, WIRE / 2)

    def pcell(self, name, params, x, y, rotation=0, anchor="origin"):
        # left edge at x; a rotated cell also sits with its lower edge on y
        cell = self.layout.create_cell(name, "SG13_dev", params)
        turn = db.DCplxTrans(1, rotation, False, 0, 0)
        bbox = cell.dbbox().transformed(turn)
        trans = db.DCplxTrans(x - bbox.left, y - (bbox.bottom if anchor == "bbox" else 0)) * turn
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        shapes = {}
        for layer in ("activ", "poly", "m1"):
            found = cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
            boxes = [item.shape().dbox.transformed(item.dtrans()).transformed(trans)
                     for item in found if item.shape().is_box()]
            shapes[layer] = sorted(boxes, key=lambda b: b.left)
        return cell.dbbox().transformed(trans), shapes


def block_instances(entry, devices):
    if isinstance(entry, tuple):
        _, first, second, pattern = entry
        kind, width, length, count = devices[first][1], devices[first][5], devices[first][6], devices[first][7]
        rail = "vssa" if kind == "nmos" else "vdda"
        dummy = (kind, width / count, length, 1, [rail, rail], [rail])
        middle = []
        for letter in pattern:
            name, kind, drain, gate, source, width, length, count = devices[first if letter == "A" else second]
            middle.append((kind, width / count, length, 1, [source, drain], [gate]))
        return [dummy] + middle + [dummy]
    if entry in devices:
        name, kind, drain, gate, source, width, length, count = devices[entry]
        strips = [source if i % 2 == 0 else drain for i in range(count + 1)]
        return [(kind, width / count, length, count, strips, [gate] * count)]
    return [("res",) + next(r[1:] for r in RESISTORS if r[0] == entry)]


def draw_block(drawing, instances, x, y, offset, depth):
    strips, gates = [], []
    cursor, top = x, y
    for instance in instances:
        if instance[0] == "res":
            _, kind, ends, width, length = instance
            bbox, shapes = drawing.pcell(kind, {"w": um(width), "l": um(length), "b": "0"}, cursor, y, 90, "bbox")
            pads = [b for b in shapes["m1"] if b.width() < 1]
            strips += [(pads[0], ends[0]), (pads[-1], ends[1])]
        else:
            kind, width, length, count, strip_nets, gate_nets = instance
            params = {"w": um(width * count), "l": um(length), "ng": str(count)}
            bbox, shapes = drawing.pcell(kind, params, cursor, y)
            active_top = max(b.top for b in shapes["activ"] + shapes["m1"])
            pads = list({(round(b.left, 3), round(b.right, 3)): b for b in shapes["m1"]}.values())
            strips += list(zip(sorted(pads, key=lambda b: b.left), strip_nets))
            poly = list({(round(b.left, 3), round(b.right, 3)): b for b in shapes["poly"]}.values())
            for gate, net in zip(sorted(poly, key=lambda b: b.left), gate_nets):
                center, contact = gate.center().x, active_top + 0.31
                drawing.box("poly", gate.left, gate.top - 0.01, gate.right, contact + 0.15)
                drawing.square("poly", center, contact, 0.15)
                drawing.square("cont", center, contact, 0.08)
                drawing.square("m1", center, contact, 0.13)
                gates.append((center, contact, net))
        cursor = bbox.right + GAP
        top = max(top, bbox.top)

    # rails: diffusion nets below the block, gate nets above it
    low_nets = list(dict.fromkeys(net for _, net in strips))
    high_nets = list(dict.fromkeys(net for _, _, net in gates))
    assert len(low_nets) <= depth
    base_high = max([c for _, c, _ in gates] + [top - 0.45]) + 0.6
    rails = [(net, y - 0.75 - PITCH * i) for i, net in enumerate(low_nets)]
    rails += [(net, base_high + PITCH * i) for i, net in enumerate(high_nets)]
    level = {net: height for net, height in rails[:len(low_nets)]}
    for strip, net in strips:
        center = strip.center().x
        drawing.box("m1", center - 0.105, level[net] - 0.145, center + 0.105, strip.bottom + 0.01)
        drawing.via("m1", center, level[net])
    level = {net: height for net, height in rails[len(low_nets):]}
    for center, contact, net in gates:
        drawing.box("m1", center - 0.105, contact, center + 0.105, level[net] + 0.145)
        drawing.via("m1", center, level[net])

    # one riser column a rail, on this row's columns
    first = int((x - offset) // COLUMN) + 1
    columns = [first * COLUMN + offset + COLUMN * i for i in range(len(rails))]
    right = max(cursor - GAP, columns[-1] + WIRE / 2)
    pins = []
    for (net, height), column in zip(rails, columns):
        drawing.box("m2", x, height - WIRE / 2, right, height + WIRE / 2)
        drawing.via("m2", column, height)
        pins.append((net, column, height))
    return pins, right, max(height for _, height in rails)


def low_depth(row, devices):
    blocks = [block_instances(entry, devices) for entry in row]
    return max(len({net for instance in block for net in (instance[2] if instance[0] == "res" else instance[4])})
               for block in blocks)


def draw_row(drawing, row, devices, y, offset):
    blocks = [block_instances(entry, devices) for entry in row]
    depth = low_depth(row, devices)
    pins, x, top = [], 0.0, y
    for block in blocks:
        block_pins, right, block_top = draw_block(drawing, block, x, y, offset, depth)
        pins += block_pins
        x, top = right + 1.0, max(top, block_top)
    return pins, x - 1.0, y - 0.75 - PITCH * (depth - 1), top


def draw_tap(drawing, kind, x0, x1, y, columns, track_y):
    width = "0.78u" if kind == "ptap1" else "1u"
    bbox, shapes = drawing.pcell(kind, {"w": width, "l": um(x1 - x0)}, x0, y, 90, "bbox")
    strip = max(shapes["m1"], key=lambda b: b.width())
    for column in columns:
        drawing.via("m1", column, strip.center().y)
        drawing.via("m2", column, strip.center().y)
        drawing.box("m2", column - WIRE / 2, strip.center().y - WIRE, column + WIRE / 2, strip.center().y + WIRE)
        riser(drawing, column, strip.center().y, track_y)
    return bbox


def riser(drawing, column, rail_y, track_y):
    drawing.box("m3", column - WIRE / 2, min(rail_y, track_y) - WIRE / 2, column + WIRE / 2,
                max(rail_y, track_y) + WIRE / 2)
    drawing.via("m3", column, track_y)


def free_columns(pins, offset, x0, x1, spacing):
    used = {round(column, 3) for _, column, _ in pins}
    chosen, last = [], None
    column = (int((x0 - offset) // COLUMN) + 1) * COLUMN + offset
    while column < x1 - WIRE:
        if round(column, 3) not in used and (last is None or column - last >= spacing):
            chosen.append(column)
            last = column
        column += COLUMN
    return chosen


def draw_capacitor(drawing, x, y, side, top_y, bottom_y):
    drawing.pcell("cmim", {"w": um(side), "l": um(side)}, x, y)

    # bottom plate: a Metal5 tab off the plate's left edge, on the bottom net's track
    drawing.box("m5", x - 4.0, bottom_y - 0.5, x + 0.3, bottom_y + 0.5)
    for i in range(5):
        drawing.via("m4", x - 3.6 + 0.6 * i, bottom_y)

    # top plate: a TopMetal1 strap out to a Metal5 island on the top net's track
    drawing.box("m5", x - 9.0, top_y - 1.0, x - 6.9, top_y + 1.0)
    drawing.box("tm1", x - 9.1, top_y - 1.0, x + 3.0, top_y + 1.0)
    drawing.square("topvia1", x - 7.5, top_y, 0.21)
    drawing.via("m4", x - 8.6, top_y)


def main():
    load_kit()
    devices = {device[0]: device for device in DEVICES}
    drawing = Drawing()

    nmos_pins, nmos_right, nmos_bottom, nmos_top = draw_row(drawing, NMOS_ROW, devices, 0.0, 0.0)
    channel = nmos_top + 1.2
    track_y = {net: channel + PITCH * i for i, net in enumerate(TRACKS)}
    pmos_y = channel + PITCH * len(TRACKS) + 0.6 + 0.75 + PITCH * (low_depth(PMOS_ROW, devices) - 1)
    pmos_pins, pmos_right, pmos_bottom, pmos_top = draw_row(drawing, PMOS_ROW, devices, pmos_y, COLUMN / 2)

    # substrate ties under the nmos row, well ties over the pmos row
    ptap_columns = free_columns(nmos_pins, 0.0, 0.0, nmos_right, 15.0)
    draw_tap(drawing, "ptap1", 0.0, nmos_right, nmos_bottom - 1.6, ptap_columns, track_y["vssa"])
    ntap_columns = free_columns(pmos_pins, COLUMN / 2, 0.0, pmos_right, 15.0)
    ntap = draw_tap(drawing, "ntap1", 0.0, pmos_right, pmos_top + 0.8, ntap_columns, track_y["vdda"])
    drawing.box("nwell", -0.5, pmos_y - 0.6, pmos_right + 0.5, ntap.top)
    pins = nmos_pins + pmos_pins + [("vssa", c, 0) for c in ptap_columns] + [("vdda", c, 0) for c in ntap_columns]

    for net, column, height in nmos_pins + pmos_pins:
        riser(drawing, column, height, track_y[net])

    # capacitors right of the pmos row, over the resistors, centred on the channel
    reach = {net: [c for n, c, _ in pins if n == net] for net in TRACKS}
    x = pmos_right + 12.0
    for name, top_net, bottom_net, side in CAPACITORS:
        middle = channel + PITCH * len(TRACKS) / 2
        draw_capacitor(drawing, x, middle - side / 2, side, track_y[top_net], track_y[bottom_net])
        reach[top_net].append(x - 8.6)
        reach[bottom_net].append(x - 1.2)
        x += side + 12.0

    # channel tracks and port labels
    for net, columns in reach.items():
        assert columns, net
        y = track_y[net]
        x0, x1 = min(columns) - WIRE / 2, max(max(columns) + WIRE / 2, min(columns) + 2 * WIRE)
        drawing.box("m4", x0, y - WIRE / 2, x1, y + WIRE / 2)
        if net in PORTS:
            drawing.box("m4pin", x0, y - WIRE / 2, x0 + WIRE, y + WIRE / 2)
            drawing.top.shapes(drawing.layer["m4pin"]).insert(db.DText(net, db.DTrans(x0 + WIRE / 2, y)))
    unused = set(TRACKS) - {net for net, _, _ in pins}
    assert not unused, unused

    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/refbuf.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    print(f"{out}: {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
