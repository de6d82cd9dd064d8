import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cc_script  # noqa: E402

CASES = ROOT / "tests" / "cases"


def buffer(name):
    return cc_script.read_subckts((CASES / name).read_text())["refbuf"]


# closed form

def test_pole_q_known_answer():
    # sqrt(12/4.5) * sqrt(2e-3 * 0.25e-3) / 1.75e-3, worked by hand
    assert cc_script.pole_q(2e-3, 0.25e-3, 12e-12, 4.5e-12) == pytest.approx(0.659829, rel=1e-5)


def test_pole_q_keeps_output_conductances():
    # a0 grows from 5e-7 to 5e-7 + 1e-4 * 2e-5, so Q by sqrt(1.004)
    plain = cc_script.pole_q(2e-3, 0.25e-3, 12e-12, 4.5e-12)
    loaded = cc_script.pole_q(2e-3, 0.25e-3, 12e-12, 4.5e-12, goo=1e-4, god=2e-5)
    assert loaded == pytest.approx(plain * math.sqrt(1.004), rel=1e-6)


def test_pole_q_catches_a_swap_and_a_factor_of_two():
    right = cc_script.pole_q(2e-3, 0.25e-3, 12e-12, 4.5e-12)
    assert cc_script.pole_q(2e-3, 0.25e-3, 12e-12, 9e-12) == pytest.approx(right / math.sqrt(2), rel=1e-9)
    assert cc_script.pole_q(2e-3, 0.5e-3, 12e-12, 4.5e-12) != pytest.approx(right, rel=0.05)
    with pytest.raises(cc_script.CcError):
        cc_script.pole_q(0.25e-3, 2e-3, 12e-12, 4.5e-12)


def test_cc_for_q_inverts_pole_q():
    assert cc_script.cc_for_q(0.659829, 2e-3, 0.25e-3, 12e-12) == pytest.approx(4.5e-12, rel=1e-5)
    cc = cc_script.cc_for_q(0.62, 2.4e-3, 0.24e-3, 13e-12, goo=2e-4, god=3e-5)
    assert cc_script.pole_q(2.4e-3, 0.24e-3, 13e-12, cc, goo=2e-4, god=3e-5) == pytest.approx(0.62, rel=1e-9)


def test_c1_damping():
    # 1 + 0.1/4.5 + 0.1/12
    assert cc_script.c1_damping(0.1e-12, 4.5e-12, 12e-12) == pytest.approx(1.0305556, rel=1e-6)


@pytest.mark.parametrize("values, expected", [
    ([0.55, 0.68], 0.68), ([0.68, 0.55], 0.68),
    ([0.52, 0.62], 0.52), ([0.62, 0.52], 0.52),
])
def test_worse_takes_the_value_nearer_a_limit(values, expected):
    assert cc_script.worse(values) == expected


def test_worse_of_nothing_fails():
    with pytest.raises(cc_script.CcError):
        cc_script.worse([])


# net search

def test_finds_devices_by_nets():
    found = cc_script.find_devices(buffer("cc_refbuf_plain.spice"))
    assert [element.name for element in found.m1] == ["xm1"]
    assert [element.name for element in found.m4] == ["xm4"]
    assert [element.name for element in found.m5] == ["xm5"]
    assert [element.name for element in found.m6] == ["xm6"]
    assert [element.name for element in found.cc] == ["xcc"]
    assert found.first_out == "n1"


def test_finds_sink_behind_its_series_switch():
    found = cc_script.find_devices(buffer("cc_refbuf_switched_sink.spice"))
    assert [element.name for element in found.m6] == ["xm6"]


def test_finds_devices_with_scrambled_names():
    found = cc_script.find_devices(buffer("cc_refbuf_scrambled.spice"))
    assert [element.name for element in found.m1] == ["x2"]
    assert [element.name for element in found.m4] == ["x0"]
    assert sorted(element.name for element in found.m5) == ["x3", "x8"]
    assert [element.name for element in found.m6] == ["x5"]
    assert [element.name for element in found.cc] == ["c9"]
    assert (found.first_out, found.mirror) == ("a_12", "a_40")


def test_finds_devices_with_drain_and_source_swapped():
    found = cc_script.find_devices(buffer("cc_refbuf_swapped.spice"))
    assert [element.name for element in found.m1] == ["x2"]
    assert [element.name for element in found.m4] == ["x0"]
    assert [element.name for element in found.m5] == ["x3"]
    assert [element.name for element in found.m6] == ["x5"]
    assert [element.name for element in found.cc] == ["c9"]
    assert (found.first_out, found.mirror) == ("a_12", "a_40")


def test_power_down_pull_up_is_not_m4():
    found = cc_script.find_devices(buffer("cc_refbuf_scrambled.spice"))
    assert "x7" not in [element.name for element in found.m4]


def test_missing_device_fails():
    with pytest.raises(cc_script.CcError, match="M5"):
        cc_script.find_devices(buffer("cc_refbuf_no_m5.spice"))


def test_garbled_netlist_fails():
    with pytest.raises(cc_script.CcError):
        cc_script.read_subckts((CASES / "cc_refbuf_garbled.spice").read_text())


def test_printed_values():
    text = "Doing analysis\n@n.x.xm5.nsg13_lv_pmos[gm] = 2.4e-03\nv(x.n1) = 7.1e-01\ncl_msb = garbage\n"
    values = cc_script.printed(text)
    assert values == {"@n.x.xm5.nsg13_lv_pmos[gm]": 2.4e-3, "v(x.n1)": 0.71}
    with pytest.raises(cc_script.CcError):
        cc_script.value(values, "cl_msb")


# failures reach the exit code

def test_ngspice_failure_is_an_error(tmp_path):
    with pytest.raises(cc_script.CcError):
        cc_script.run_ngspice("broken\n.include /nonexistent/file.spice\n.op\n.end\n", tmp_path / "broken.sp")


def test_missing_environment_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert cc_script.main([]) == 1


def test_netlist_without_buffer_exits_non_zero(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cc_script.main([]) == 1


# decks

TOP = """.subckt top vdda vssa vin vref ref fb vx x y pd ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec
xrefbuf vdda vssa pd ref_en vref ref fb refbuf
.ends top
"""


def test_operating_point_deck_holds_only_its_load_states():
    cell = buffer("cc_refbuf_plain.spice")
    top_cell, instance = cc_script.buffer_instance(TOP)
    devices = cc_script.find_devices(cell)
    copies = lambda deck: sorted(line.split()[0] for line in deck.splitlines() if line.endswith(" top"))
    assert copies(cc_script.op_deck(["title"], top_cell, instance, cell, devices, ["msb"])) == ["xmsb"]
    assert copies(cc_script.op_deck(["title"], top_cell, instance, cell, devices, ["track"])) == ["xtrack"]
    assert copies(cc_script.op_deck(["title"], top_cell, instance, cell, devices)) == ["xmsb", "xtrack"]
