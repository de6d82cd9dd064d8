#!/usr/bin/env python3
import sys

import klayout.db as db
import numpy as np

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

LATCHUP_REACH = 20.0
SAMPLE_STEP = 0.1
SEARCH = 20.0

# rule name: layers, line wider than (um), parallel run above (um), space (um)
SPACING_RULES = {
    "m1_wide": (["metal1"], 0.3, 1.0, 0.22),
    "mx_wide": (["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    "mx_wide10": (["metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    "tm2_wide": (["topmetal2"], 5.0, 50.0, 5.0),
}


class LayoutError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def boxes(layout, area):
    scale = layout.dbu
    result = []
    for polygon in area.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        result.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    return np.array(result, dtype=float).reshape(-1, 4)


def latchup_reach(layout, top):
    """Largest distance (um) from any part of an N+ area outside an NWell to the nearest substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise LayoutError("no N+ area outside an NWell")
    if ties.is_empty():
        return float("inf")
    tie_boxes = boxes(layout, ties)
    worst = 0.0
    for left, bottom, right, top_edge in boxes(layout, nplus):
        xs = np.linspace(left, right, max(2, int(np.ceil((right - left) / SAMPLE_STEP)) + 1))
        ys = np.linspace(bottom, top_edge, max(2, int(np.ceil((top_edge - bottom) / SAMPLE_STEP)) + 1))
        x, y = (grid.ravel()[:, None] for grid in np.meshgrid(xs, ys))
        dx = np.maximum(np.maximum(tie_boxes[:, 0] - x, x - tie_boxes[:, 2]), 0)
        dy = np.maximum(np.maximum(tie_boxes[:, 1] - y, y - tie_boxes[:, 3]), 0)
        worst = max(worst, float(np.hypot(dx, dy).min(axis=1).max()))
    return worst


def spacing_margin(layout, top, layers, width, run, space):
    """Smallest space minus the rule's space beside a line wider than width over a parallel run above run.

    Pairs are searched up to SEARCH beyond the rule's space, so the margin reads SEARCH when nothing is nearer.
    """
    margin = SEARCH
    grow = int(round(width / 2 / layout.dbu))
    reach = int(round((space + SEARCH) / layout.dbu))
    longer = int(round(run / layout.dbu)) + 1
    for name in layers:
        metal = region(layout, top, METALS[name])
        wide = metal.sized(-grow - 1).sized(grow + 1)
        if wide.is_empty():
            continue
        near = wide.sized(1)
        pairs = metal.space_check(reach, False, db.Metrics.Euclidian, None, longer)
        for pair in pairs.each():
            sides = db.Edges([pair.first, pair.second])
            if not sides.inside(near).is_empty():
                margin = min(margin, pair.distance() * layout.dbu - space)
    return margin


def measure(path):
    layout, top = read(path)
    figures = {"lu_b_reach_um": latchup_reach(layout, top)}
    for name, (layers, width, run, space) in SPACING_RULES.items():
        figures[f"{name}_space_margin_um"] = spacing_margin(layout, top, layers, width, run, space)
    return figures


def check_netlist(path, cell):
    """The extracted netlist must hold the cell that the layout draws, so the figures belong to that circuit."""
    try:
        text = open(path).read().lower()
    except OSError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from error
    if f".subckt {cell.lower()} " not in text:
        raise LayoutError(f"{path}: no .subckt {cell}")


def main(argv):
    if len(argv) not in (2, 4) or (len(argv) == 4 and argv[2] != "--netlist"):
        sys.exit("usage: rules.py LAYOUT.gds [--netlist NETLIST]")
    try:
        if len(argv) == 4:
            layout, top = read(argv[1])
            check_netlist(argv[3], top.name)
        figures = measure(argv[1])
    except LayoutError as error:
        sys.exit(f"rules: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
