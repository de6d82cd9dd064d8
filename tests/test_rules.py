import subprocess
import sys

import klayout.db as db
import pytest

from layout import rules

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "metal1": (8, 0), "metal2": (10, 0),
          "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0)}


def draw(path, shapes):
    layout = db.Layout()
    top = layout.create_cell("case")
    for layer, left, bottom, right, top_edge in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def tie(left, bottom, size=1.0):
    return [("activ", left, bottom, left + size, bottom + size), ("psd", left - 0.1, bottom - 0.1, left + size + 0.1,
                                                                  bottom + size + 0.1)]


def figures(tmp_path, shapes):
    return rules.measure(draw(tmp_path / "case.gds", shapes))


@pytest.mark.parametrize("gap, reach", [(10.0, 11.0), (19.0, 20.0), (24.0, 25.0)])
def test_latchup_reach_is_the_far_corner_of_the_n_area(tmp_path, gap, reach):
    # N+ from 0 to 1 um, tie from 1 + gap: the far edge of the N+ area is gap + 1 from the tie
    shapes = [("activ", 0, 0, 1, 1)] + tie(1 + gap, 0)
    assert figures(tmp_path, shapes)["lu_b_reach_um"] == pytest.approx(reach, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_reach_takes_the_worst_area_in_either_order(tmp_path, order):
    areas = [("activ", 0, 0, 1, 1), ("activ", 0, 30, 1, 31)][::order]
    shapes = areas + tie(0, 10)
    # far area: from y = 31 down to the tie's top at 11
    assert figures(tmp_path, shapes)["lu_b_reach_um"] == pytest.approx(20.0, abs=0.01)


def test_latchup_reach_uses_euclidean_distance(tmp_path):
    shapes = [("activ", 0, 0, 1, 1)] + tie(13, 17)
    assert figures(tmp_path, shapes)["lu_b_reach_um"] == pytest.approx((13 ** 2 + 17 ** 2) ** 0.5, abs=0.01)


def test_latchup_ignores_n_areas_in_a_well_and_p_areas(tmp_path):
    shapes = [("activ", 0, 0, 1, 1), ("activ", 100, 0, 101, 1), ("nwell", 99, -1, 102, 2)] + tie(3, 0) + tie(200, 0)
    assert figures(tmp_path, shapes)["lu_b_reach_um"] == pytest.approx(3.0, abs=0.01)


def test_latchup_without_a_tie_is_infinite(tmp_path):
    assert figures(tmp_path, [("activ", 0, 0, 1, 1)])["lu_b_reach_um"] == float("inf")


def base():
    return [("activ", 0, -5, 1, -4)] + tie(2, -5)


@pytest.mark.parametrize("layer, width, space, margin", [
    ("metal1", 0.5, 0.20, -0.02),
    ("metal1", 0.5, 0.30, 0.08),
    ("metal2", 1.0, 0.20, -0.04),
    ("metal5", 1.0, 0.30, 0.06),
])
def test_wide_line_space_margin(tmp_path, layer, width, space, margin):
    shapes = base() + [(layer, 0, 0, 5, width), (layer, 0, width + space, 5, width + space + 0.2)]
    name = "m1_wide_space_margin_um" if layer == "metal1" else "mx_wide_space_margin_um"
    assert figures(tmp_path, shapes)[name] == pytest.approx(margin, abs=1e-6)


def test_narrow_lines_or_short_runs_are_not_bound(tmp_path):
    narrow = [("metal2", 0, 0, 5, 0.3), ("metal2", 0, 0.5, 5, 0.7)]
    short = [("metal2", 0, 10, 0.9, 11), ("metal2", 0, 11.2, 0.9, 11.4)]
    assert figures(tmp_path, base() + narrow + short)["mx_wide_space_margin_um"] == rules.SEARCH


@pytest.mark.parametrize("order", [1, -1])
def test_wide_line_margin_takes_the_closest_pair_in_either_order(tmp_path, order):
    pairs = [[("metal3", 0, 0, 5, 1), ("metal3", 0, 1.30, 5, 1.5)],
             [("metal3", 0, 10, 5, 11), ("metal3", 0, 11.16, 5, 11.36)]][::order]
    shapes = base() + pairs[0] + pairs[1]
    assert figures(tmp_path, shapes)["mx_wide_space_margin_um"] == pytest.approx(-0.08, abs=1e-6)


def test_very_wide_lines_need_0p6(tmp_path):
    shapes = base() + [("metal4", 0, 0, 12, 12), ("metal4", 0, 12.5, 12, 13)]
    result = figures(tmp_path, shapes)
    assert result["mx_wide10_space_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    assert result["mx_wide_space_margin_um"] == pytest.approx(0.26, abs=1e-6)


@pytest.mark.parametrize("run, margin", [(60, -1.0), (40, rules.SEARCH)])
def test_topmetal2_wide_space(tmp_path, run, margin):
    shapes = base() + [("topmetal2", 0, 0, run, 6), ("topmetal2", 0, 10, run, 12)]
    assert figures(tmp_path, shapes)["tm2_wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.measure(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout at all")
    with pytest.raises(rules.LayoutError):
        rules.measure(path)


def test_layout_without_n_area_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        figures(tmp_path, tie(0, 0))


def test_command_exits_non_zero_on_a_missing_layout(tmp_path):
    result = subprocess.run([sys.executable, "layout/rules.py", str(tmp_path / "none.gds")], capture_output=True)
    assert result.returncode != 0
    assert result.stdout == b""


def test_command_checks_the_netlist_names_the_drawn_cell(tmp_path):
    gds = draw(tmp_path / "case.gds", [("activ", 0, 0, 1, 1)] + tie(3, 0))
    good, wrong = tmp_path / "good.spice", tmp_path / "wrong.spice"
    good.write_text(".subckt case a b\n.ends case\n")
    wrong.write_text(".subckt other a b\n.ends other\n")
    command = [sys.executable, "layout/rules.py", str(gds), "--netlist"]
    assert subprocess.run(command + [str(good)], capture_output=True).returncode == 0
    assert subprocess.run(command + [str(wrong)], capture_output=True).returncode != 0
    assert subprocess.run(command + [str(tmp_path / "none.spice")], capture_output=True).returncode != 0
