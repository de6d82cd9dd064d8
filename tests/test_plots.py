import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import linearity  # noqa: E402
import loop  # noqa: E402
import spectrum  # noqa: E402
import wake  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIZE_LIMIT = 60_000


def test_full_scale_and_minus_one_dbfs_tones():
    n = np.arange(32)
    for amplitude, expected in [(512, 0.0), (512 * 10 ** (-1 / 20), -1.0), (256, -6.0206)]:
        frequency, level = spectrum.dbfs(512 + amplitude * np.sin(2 * np.pi * 7 * n / 32), 7)
        assert level[7] == pytest.approx(expected, abs=1e-3)
        assert frequency[7] == pytest.approx(7 * 250e3 / 32)


def test_spectrum_plot_of_the_ideal_case(tmp_path):
    output = tmp_path / "spectrum.png"
    assert spectrum.main([str(output), str(CASES / "sine_codes_ideal.txt")]) == 0
    assert 0 < output.stat().st_size < SIZE_LIMIT


def test_spectrum_plot_without_its_file_fails(tmp_path):
    assert spectrum.main([str(tmp_path / "spectrum.png"), str(tmp_path / "absent.txt")]) == 1
    assert not (tmp_path / "spectrum.png").exists()


def test_linearity_case_reads_back():
    codes, dnl, inl = linearity.read_linearity(CASES / "linearity_steps.txt")
    assert codes.tolist() == list(range(16))
    assert dnl[7] == 0.5 and dnl[8] == -0.5 and dnl[12] == 0.25
    assert inl[8] == 0.5 and inl[9] == 0.0 and inl[15] == 0.25
    assert np.count_nonzero(dnl) == 3


def test_linearity_plot_of_the_case(tmp_path):
    output = tmp_path / "linearity.png"
    assert linearity.main([str(output), str(CASES / "linearity_steps.txt")]) == 0
    assert 0 < output.stat().st_size < SIZE_LIMIT


@pytest.mark.parametrize("text", [
    "0 0 0\n",
    "0 0 0\n1 0\n",
    "0 0 0\n1 0 x\n",
    "0 0 0\n2 0 0\n",
    "1 0 0\n0 0 0\n",
    "0 0 0\n1 nan 0\n",
    "",
])
def test_a_garbled_linearity_file_fails(tmp_path, text):
    path = tmp_path / "linearity.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        linearity.read_linearity(path)
    assert linearity.main([str(tmp_path / "out.png"), str(path)]) == 1


def test_loop_phase_of_two_poles():
    frequency = np.logspace(3, 9, 601)
    gain = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e7))
    expected = -np.degrees(np.arctan(frequency / 1e4) + np.arctan(frequency / 1e7))
    assert loop.phase_degrees(gain) == pytest.approx(expected, abs=1e-6)
    assert loop.phase_degrees(-gain)[0] == pytest.approx(expected[0] + 180, abs=1e-6)


def test_loop_plot_of_a_synthetic_run(tmp_path):
    frequency = np.logspace(4, 9, 251)
    for corner, pole in [("fast", 2e4), ("slow", 1e4)]:
        folder = tmp_path / corner
        folder.mkdir()
        gain = 1000 / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / 3e7))
        for state in ("msb", "track"):
            np.savetxt(folder / f"loop_{state}.txt", np.column_stack([frequency, gain.real, gain.imag]))
    output = tmp_path / "loop.png"
    assert loop.main([str(output), str(tmp_path / "fast"), str(tmp_path / "slow")]) == 0
    assert 0 < output.stat().st_size < SIZE_LIMIT


def test_loop_plot_without_its_data_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    assert loop.main([str(tmp_path / "loop.png"), str(tmp_path / "tt")]) == 1


def synthetic_wake(path, final=0.9):
    time = np.linspace(0, 12e-6, 2401)
    clk = 1.2 * ((time % 250e-9) < 125e-9)
    pd = 1.2 * (time < 0.5e-6)
    ready = 1.2 * (time > 2.5e-6)
    trk = 1.2 * ~((time % 4e-6 > 3.25e-6) & (time > 3e-6))
    ref = final - 0.3 * np.exp(-np.maximum(time - 1e-6, 0) / 0.2e-6) * (time > 1e-6)
    columns = [time, clk, pd, ready, trk, ref, np.zeros_like(time), *([np.zeros_like(time)] * 10), np.full_like(time, 0.9)]
    header = "time " + " ".join(f"v({name})" for name in wake.NAMES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_wake_final_value_is_ref_at_the_second_sampling_instant(tmp_path):
    path = tmp_path / "wake_waves.txt"
    synthetic_wake(path, final=0.8995)
    record = wake.waves.read_wrdata(path, wake.NAMES)
    assert wake.settled_ref(record, 0.6) == pytest.approx(0.8995, abs=1e-6)
    output = tmp_path / "wake.png"
    assert wake.main([str(output), str(path)]) == 0
    assert 0 < output.stat().st_size < SIZE_LIMIT


def test_wake_plot_of_a_garbled_record_fails(tmp_path):
    path = tmp_path / "wake_waves.txt"
    path.write_text("time v(clk)\n0 0\n1 1\n")
    assert wake.main([str(tmp_path / "wake.png"), str(path)]) == 1
