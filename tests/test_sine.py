import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
import sine  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIZE = 32
CYCLES = 7


def tone(amplitude, bin_index, size=SIZE, phase=0.3):
    n = np.arange(size)
    return amplitude * np.cos(2 * np.pi * bin_index * n / size + phase)


def test_one_spur_sets_sndr_and_sfdr():
    codes = 512 + tone(400, CYCLES) + tone(4, 3)
    results = sine.figures(codes, CYCLES)
    assert results["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert results["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert results["enob"] == pytest.approx((40.0 - 1.76) / 6.02, abs=1e-6)


@pytest.mark.parametrize("first, second", [(4, 2), (2, 4)])
def test_sfdr_takes_the_larger_spur_in_either_order(first, second):
    codes = 512 + tone(400, CYCLES) + tone(first, 3) + tone(second, 5)
    results = sine.figures(codes, CYCLES)
    assert results["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert results["sndr_db"] == pytest.approx(10 * np.log10(400**2 / (4**2 + 2**2)), abs=1e-6)


def test_nyquist_bin_counts_once():
    codes = 512 + tone(400, CYCLES) + 4 * np.cos(np.pi * np.arange(SIZE))
    assert sine.figures(codes, CYCLES)["sndr_db"] == pytest.approx(10 * np.log10(400**2 / 2 / 4**2), abs=1e-6)


def test_thd_counts_harmonics_only():
    # the second harmonic of 7 cycles lies in bin 14, the third folds to bin 11, and bin 5 is no harmonic
    codes = 512 + tone(400, CYCLES) + tone(4, 14) + tone(2, 11) + tone(8, 5)
    results = sine.figures(codes, CYCLES)
    assert results["thd_db"] == pytest.approx(10 * np.log10((4**2 + 2**2) / 400**2), abs=1e-6)
    assert results["sfdr_db"] == pytest.approx(20 * np.log10(400 / 8), abs=1e-6)


def test_harmonics_fold_into_the_first_nyquist_zone():
    assert sine.model.harmonic_bins(7, 32, 5) == [14, 11, 4, 3]


def test_ideal_quantiser_case():
    codes, cycles = sine.read_codes(CASES / "sine_codes_ideal.txt")
    n = np.arange(codes.size)
    expected = np.floor(512 + 512 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 7 * n / 32)).astype(int)
    assert cycles == 7 and np.array_equal(codes, expected)
    results = sine.figures(codes, cycles)
    assert 61.0 < results["sndr_db"] < 64.0
    assert 9.8 < results["enob"] < 10.4


def test_a_coarser_quantiser_loses_six_db_a_bit():
    fine = np.floor(512 + tone(456, CYCLES))
    coarse = 2 * np.floor((512 + tone(456, CYCLES)) / 2)
    difference = sine.figures(fine, CYCLES)["sndr_db"] - sine.figures(coarse, CYCLES)["sndr_db"]
    assert 4.0 < difference < 8.0


@pytest.mark.parametrize("codes, cycles", [
    (np.ones(4), 1),
    (512 + tone(400, 8), 8),
    (512 + tone(400, 16), 16),
    (512 + tone(400, 7), 7.5),
    (np.append(np.ones(31), np.nan), 7),
])
def test_a_record_that_is_not_coherent_or_complete_fails(codes, cycles):
    with pytest.raises(ValueError):
        sine.figures(codes, cycles)


def test_a_record_without_noise_fails():
    with pytest.raises(ValueError):
        sine.figures(np.full(SIZE, 512.0), CYCLES)


def test_codes_file_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    sine.write_codes(path, [1, 2, 1023], 7)
    codes, cycles = sine.read_codes(path)
    assert cycles == 7 and codes.tolist() == [1, 2, 1023]


@pytest.mark.parametrize("text", ["512\n513\n", "cycles = 7\n", "cycles = 7\n512\n5l3\n", "cycles = 7\ncycles = 7\n1\n"])
def test_a_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        sine.read_codes(path)


def test_a_missing_codes_file_fails(tmp_path):
    with pytest.raises(OSError):
        sine.read_codes(tmp_path / "absent.txt")


def test_deck_is_the_adc_deck_with_a_sine(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = adc.deck(np.zeros(SIZE), 0.9, 1.2, 1.2, sine.sine_source(0.9))
    stepped = adc.deck(np.zeros(SIZE), 0.9, 1.2, 1.2)
    source = re.search(r"^vvin vin_source 0 sin\((\S+) (\S+) (\S+)\)$", text, re.MULTILINE)
    assert source is not None
    middle, amplitude, frequency = map(float, source.groups())
    assert middle == pytest.approx(0.45)
    assert amplitude == pytest.approx(0.45 * 10 ** (-1 / 20), rel=1e-5)
    assert frequency == pytest.approx(7 / (32 * 4e-6), rel=1e-6)
    differ = [(a, b) for a, b in zip(text.splitlines(), stepped.splitlines()) if a != b]
    assert [b.split()[0] for _, b in differ] == ["vvin"]
    assert "pwl(" in differ[0][1]
    assert "tran 2n 1.3050e-04" in text


def test_the_stepped_source_is_the_default(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    levels = np.array([100, 600, 300])
    text = adc.deck(levels, 0.9, 1.2, 1.2)
    assert text == adc.deck(levels, 0.9, 1.2, 1.2, adc.stepped_source(levels, 0.9))
    line = next(line for line in text.splitlines() if line.startswith("vvin"))
    assert line == f"vvin vin_source 0 {adc.stepped_source(levels, 0.9)}"
    assert line.startswith("vvin vin_source 0 pwl(0 0.088330 ")


@pytest.mark.parametrize("count, cycles, frequency", [(32, 7, 54.6875e3), (48, 11, 57.2917e3)])
def test_the_sine_source_of_each_record(count, cycles, frequency):
    words = re.fullmatch(r"sin\((\S+) (\S+) (\S+)\)", sine.sine_source(0.9, count, cycles)).groups()
    assert float(words[2]) == pytest.approx(frequency, rel=1e-5)
    assert float(words[1]) == pytest.approx(401.1e-3, rel=1e-3)


@pytest.mark.parametrize("count, cycles, low, high", [(32, 7, 59.32, 64.29), (48, 11, 60.61, 61.94)])
def test_ideal_quantiser_spread_over_the_sine_phase(count, cycles, low, high):
    n = np.arange(count)
    amplitude = 512 * 10 ** (-1 / 20)
    results = [sine.figures(np.floor(512 + amplitude * np.sin(2 * np.pi * cycles * n / count + phase)), cycles)["sndr_db"]
               for phase in np.linspace(0, 2 * np.pi, 721)[:-1]]
    assert min(results) == pytest.approx(low, abs=0.05)
    assert max(results) == pytest.approx(high, abs=0.05)


@pytest.mark.parametrize("argv", [["32"], ["48", "12"], ["32", "16"], ["4", "1"], ["32", "x"]])
def test_a_record_that_cannot_be_coherent_is_refused(argv):
    assert sine.main(argv) == 2


def test_a_failed_simulation_fails_the_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")

    def stopped(folder, levels, source=None):
        raise RuntimeError("ngspice failed with exit code 1; see adc.log")

    monkeypatch.setattr(adc, "convert", stopped)
    assert sine.main([]) == 1
    assert not (tmp_path / "sine_codes.txt").exists()


def test_the_bench_reads_its_figures_from_the_converted_codes(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    ideal, _ = sine.read_codes(CASES / "sine_codes_ideal.txt")
    decks = []

    def converted(folder, levels, source=None):
        decks.append(adc.deck(levels, 0.9, 1.2, 1.2, source))
        return None, ideal

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(adc, "convert", converted)
    assert sine.main([]) == 0
    assert "sin(0.450000" in decks[0] and "pwl" not in decks[0].split("vvin", 1)[1].splitlines()[0]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(sine.figures(ideal, 7)["sndr_db"], abs=1e-4)
    assert printed["code_31"] == str(ideal[31])
    codes, cycles = sine.read_codes(tmp_path / "sine_codes.txt")
    assert cycles == 7 and np.array_equal(codes, ideal)
