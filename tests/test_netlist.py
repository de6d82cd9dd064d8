from pathlib import Path

import pytest

from analysis import floating, netlist

CASE = Path(__file__).parent / "cases" / "pd_tree.spice"


def parts():
    return netlist.parse(CASE.read_text())


def test_inner_nets_are_named_by_their_path():
    nets = netlist.inner_nets(parts(), "top", "xdut", ["vdda", "0", "a", "y"])
    assert sorted(nets) == ["xdut.n1", "xdut.xone.mid", "xdut.xtwo.mid"]


def test_nets_on_capacitors_alone_are_left_out():
    parts = netlist.parse((CASE.parent / "pd_tree_body.spice").read_text())
    assert netlist.inner_nets(parts, "top", "xdut", ["vdda", "0", "a", "y"]) == ["xdut.n1", "xdut.tie"]


def test_devices_are_found_under_the_instance():
    devices = netlist.mos_devices(parts(), "top", "xdut", ["vdda", "0", "a", "y"])
    assert len(devices) == 6
    assert ("xdut.xtwo.xm2", "sg13_lv_pmos") in devices


def test_wrong_port_count_fails():
    with pytest.raises(ValueError):
        netlist.inner_nets(parts(), "top", "xdut", ["vdda", "0", "a"])


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.inner_nets(parts(), "bottom", "xdut", [])


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.parse(".subckt a b c\nXM1 b c b b sg13_lv_nmos\n")


def test_only_differing_nodes_count_largest_first():
    low = {"a": 0.0, "b": 0.0, "c": 1.0}
    high = {"a": 0.01, "b": 0.6, "c": 0.2}
    assert floating.differing(low, high, 0.05) == ["c", "b"]
    assert floating.differing(high, low, 0.05) == ["c", "b"]


def test_runs_with_other_nets_fail():
    with pytest.raises(ValueError):
        floating.differing({"a": 0.0}, {"b": 0.0}, 0.05)
    with pytest.raises(ValueError):
        floating.differing({}, {}, 0.05)


def test_largest_leakers_by_magnitude():
    assert floating.largest({"m1": 1e-9, "m2": -5e-9, "m3": 2e-9}, 2) == [("m2", -5e-9), ("m3", 2e-9)]
