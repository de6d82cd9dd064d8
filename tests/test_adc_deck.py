import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import adc  # noqa: E402
from analysis import endpoint  # noqa: E402


@pytest.fixture
def deck_text(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return lambda levels: adc.deck(levels, 0.9, 1.2, 1.2)


def pwl_points(text):
    line = next(line for line in text.splitlines() if line.startswith("vvin"))
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("levels", [[32, 169, 306], [510, 511, 512, 513, 514], list(range(30, 35)) + [767, 768]])
def test_any_list_of_levels_gives_one_conversion_each(deck_text, levels):
    text = deck_text(levels)
    times, volts = pwl_points(text)
    assert np.all(np.diff(times) > 0)
    steps = [volts[0]] + list(volts[2::2])
    assert steps == pytest.approx(endpoint.level_volts(levels, 0.9), abs=1e-6)
    stop = float(re.search(r"^tran 2n (\S+)", text, re.M).group(1))
    assert stop == pytest.approx(adc.FIRST_START + len(levels) * adc.CONVERSION, rel=1e-3)


def test_each_level_changes_just_after_its_tracking_starts(deck_text):
    times, _ = pwl_points(deck_text([100, 200, 300]))
    starts = adc.FIRST_START + np.arange(1, 3) * adc.CONVERSION
    assert times[1::2] == pytest.approx(starts + 2e-9, abs=1e-12)


def test_the_offset_deck_repeats_every_instance_line_in_order(deck_text):
    levels = endpoint.level_codes()
    circuit = adc.circuit(levels, 0.9)
    assert adc.deck(levels, 0.9, 1.2, 1.2).splitlines()[: len(circuit)] == circuit
    offset = adc.offset_deck(levels, 0.9).split(".control")[0].splitlines()
    quiet = [line.replace("ctrl_rtl.spice", "ctrl_quiet.spice") for line in circuit]
    assert offset[: len(circuit)] == quiet
    added = [line for line in offset[len(circuit):] if line and not line.startswith("*")]
    assert added and all(line.startswith(("v", "r")) for line in added)


def test_the_quiet_controller_keeps_every_kit_buffer_in_order():
    boundary = (Path(__file__).resolve().parent.parent / "benches" / "lib" / "ctrl_rtl.spice").read_text()
    quiet = adc.quiet_controller(boundary)
    buffers = [line for line in boundary.splitlines() if line.startswith("x")]
    assert [line for line in quiet.splitlines() if line.startswith("x")] == buffers
    assert not [line for line in quiet.splitlines() if line.startswith(("a", ".model"))]
    assert "vtie_trk_i trk_i 0 0" in quiet and "vtie_ready_i ready_i 0 0" in quiet
    with pytest.raises(RuntimeError):
        adc.quiet_controller(boundary.replace("abridge_out", "bbridge_out"))


def test_plate_capacitance_lines_cover_every_unit_once():
    lines = adc.capacitance_lines()
    units = [line for line in lines if "[capacitance]" in line]
    assert len(units) == 1024
    assert len(set(units)) == 1024
    assert sum(f"xc9_" in line for line in units) == 512


@pytest.mark.parametrize("arguments", [["--level-seed", "x"], ["--level-seed"], ["extra"]])
def test_the_bench_refuses_garbled_level_arguments(arguments, capsys):
    assert adc.main(arguments) == 2
    assert "level" in capsys.readouterr().err


def test_the_offset_strobes_reach_two_mv_either_side_on_the_grid_of_eight():
    steps = np.array(adc.STROBE_STEPS)
    assert steps.min() < -2e-3 and steps.max() > 2e-3
    assert np.allclose(np.diff(steps), 0.3e-3)
    assert np.any(np.isclose(steps, 0.15e-3)) and np.any(np.isclose(steps, -1.05e-3))
