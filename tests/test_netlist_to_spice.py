import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import netlist_to_spice  # noqa: E402

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def module(cells, ports=None):
    ports = ports or {"clk": {"bits": [2]}, "d": {"bits": [3, 4]}, "q": {"bits": [5]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {}}}}


def test_cells_take_the_kit_port_order_and_bus_bits_their_index():
    netlist = module({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [9]}},
                      "u2": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [9], "RESET_B": [3], "Q": [5]}}})
    text = netlist_to_spice.to_spice(netlist, netlist_to_spice.cell_ports(KIT), "top")
    lines = text.split("\n")
    assert lines[0] == ".subckt top clk d0 d1 q vddd vssd"
    assert "xg0 n9 d1 vddd vssd sg13g2_inv_1" in lines
    assert "xg1 q clk n9 d0 vddd vssd sg13g2_dfrbpq_1" in lines


def test_constant_net_fails():
    netlist = module({"u1": {"type": "sg13g2_inv_1", "connections": {"A": ["0"], "Y": [5]}}})
    with pytest.raises(ValueError):
        netlist_to_spice.to_spice(netlist, netlist_to_spice.cell_ports(KIT), "top")


def test_unknown_cell_and_open_pin_fail():
    kit = netlist_to_spice.cell_ports(KIT)
    with pytest.raises(ValueError):
        netlist_to_spice.to_spice(module({"u1": {"type": "inv", "connections": {}}}), kit, "top")
    with pytest.raises(ValueError):
        netlist_to_spice.to_spice(module({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}), kit, "top")


def test_two_ports_on_one_net_fail():
    netlist = module({}, {"a": {"bits": [2]}, "b": {"bits": [2]}})
    with pytest.raises(ValueError):
        netlist_to_spice.to_spice(netlist, netlist_to_spice.cell_ports(KIT), "top")
