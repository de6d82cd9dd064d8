import numpy as np
import pytest

from analysis import endpoint, waves

VREF = 0.9
LSB = VREF / 1024


def ideal():
    codes = endpoint.level_codes()
    return endpoint.level_volts(codes, VREF), codes


def test_levels_are_code_centres():
    codes = endpoint.level_codes()
    assert list(codes) == [32, 169, 306, 443, 580, 717, 854, 991]
    assert endpoint.level_volts([0], VREF)[0] == pytest.approx(0.5 * LSB)


def test_seed_one_draws_known_levels():
    assert list(endpoint.drawn_levels(1)) == [54, 161, 482, 520, 759, 828, 951, 953]
    assert list(endpoint.drawn_levels(1)) == list(endpoint.drawn_levels(1))
    assert list(endpoint.drawn_levels(2)) != list(endpoint.drawn_levels(1))


@pytest.mark.parametrize("seed", range(200))
def test_drawn_levels_are_eight_distinct_rising_codes_in_range(seed):
    levels = endpoint.drawn_levels(seed)
    assert levels.size == 8
    assert np.all(np.diff(levels) > 0)
    assert levels.min() >= 20 and levels.max() <= 1003


def test_draws_reach_both_ends_of_the_range():
    drawn = np.concatenate([endpoint.drawn_levels(seed) for seed in range(300)])
    assert drawn.min() == 20 and drawn.max() == 1003


@pytest.mark.parametrize("seed", [-1, 1.5, "1", None, True])
def test_bad_seeds_fail(seed):
    with pytest.raises(ValueError):
        endpoint.drawn_levels(seed)


def test_no_arguments_keep_the_default_levels():
    assert list(endpoint.levels_from_arguments([])) == list(endpoint.level_codes())


def test_level_seed_argument_draws_its_levels():
    assert list(endpoint.levels_from_arguments(["--level-seed", "1"])) == [54, 161, 482, 520, 759, 828, 951, 953]


@pytest.mark.parametrize("arguments", [["--level-seed"], ["--level-seed", "x"], ["--level-seed", "-3"],
                                       ["--level-seed", "1.5"], ["--level-seed", "1", "2"], ["--seed", "1"],
                                       ["1"], ["--level-seed", "١"]])
def test_garbled_level_arguments_fail(arguments):
    with pytest.raises(ValueError):
        endpoint.levels_from_arguments(arguments)


def test_ideal_codes_fit_with_no_error():
    volts, codes = ideal()
    errors, offset = endpoint.endpoint_fit(volts, codes, VREF)
    assert np.max(np.abs(errors)) == pytest.approx(0, abs=1e-9)
    assert offset == pytest.approx(0, abs=1e-9)


def test_one_code_high_in_the_middle():
    volts, codes = ideal()
    codes = codes.copy()
    codes[3] += 1
    errors, _ = endpoint.endpoint_fit(volts, codes, VREF)
    assert errors[3] == pytest.approx(1)
    assert np.max(np.abs(errors)) == pytest.approx(1)


def test_two_codes_low_keeps_its_sign():
    volts, codes = ideal()
    codes = codes.copy()
    codes[5] -= 2
    errors, _ = endpoint.endpoint_fit(volts, codes, VREF)
    assert errors[5] == pytest.approx(-2)


def test_gain_error_is_fitted_away_and_offset_is_read():
    volts, _ = ideal()
    codes = 1.02 * (volts / LSB - 0.5) + 3
    errors, offset = endpoint.endpoint_fit(volts, codes, VREF)
    assert np.max(np.abs(errors)) == pytest.approx(0, abs=1e-9)
    assert offset == pytest.approx(2.99, abs=1e-6)


def test_negative_offset():
    volts, codes = ideal()
    _, offset = endpoint.endpoint_fit(volts, codes - 4, VREF)
    assert offset == pytest.approx(-4)


@pytest.mark.parametrize("volts, codes", [([0.1, 0.2], [1, 2]), ([0.1, 0.2, 0.3], [1, 2]), ([0.3, 0.2, 0.1], [1, 2, 3])])
def test_bad_levels_fail(volts, codes):
    with pytest.raises(ValueError):
        endpoint.endpoint_fit(volts, codes, VREF)


def test_decode_is_lsb_first():
    assert endpoint.decode([1, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert endpoint.decode([0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 512


def square(time, edges, width, high=1.2):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = high
    return value


def synthetic_record(codes, ref_errors=None):
    """done pulses 1 us apart with the given codes on code0..9, and cmp_clk strobes with ref errors at them."""
    time = np.arange(0, len(codes) * 1e-6 + 1e-6, 1e-9)
    record = {"done": (time, square(time, [0.5e-6 + k * 1e-6 for k in range(len(codes))], 100e-9))}
    for bit in range(10):
        value = np.zeros_like(time)
        for index, code in enumerate(codes):
            window = (time >= index * 1e-6 + 0.4e-6) & (time < index * 1e-6 + 0.9e-6)
            value[window] = 1.2 * ((code >> bit) & 1)
        record[f"code{bit}"] = (time, value)
    strobes = [k * 1e-6 + 0.05e-6 + i * 30e-9 for k in range(len(codes)) for i in range(10)]
    record["cmp_clk"] = (time, square(time, strobes, 10e-9))
    ref = np.full_like(time, 0.9)
    for (index, strobe), error in zip(enumerate(strobes), ref_errors or []):
        ref[(time > strobe - 5e-9) & (time < strobe + 5e-9)] += error
    record["ref"] = (time, ref)
    return record


def test_codes_are_read_after_done():
    record = synthetic_record([5, 1023, 512])
    codes, edges = endpoint.sampled_codes(record, 0.6, 50e-9)
    assert list(codes) == [5, 1023, 512]
    assert edges == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6], abs=2e-9)


def test_reference_error_picks_the_worst_of_either_sign():
    settle = [0.9e-6, 1.9e-6]
    errors = [0] * 20
    errors[3], errors[14] = 0.3e-3, -0.5e-3
    assert endpoint.reference_error(synthetic_record([1, 2], errors), 0.6, settle) == pytest.approx(0.5e-3, rel=1e-3)
    errors[3], errors[14] = -0.5e-3, 0.3e-3
    assert endpoint.reference_error(synthetic_record([1, 2], errors), 0.6, settle) == pytest.approx(0.5e-3, rel=1e-3)


def test_missing_decisions_fail():
    record = synthetic_record([1, 2])
    time, strobe = record["cmp_clk"]
    strobe = strobe.copy()
    strobe[time > 1.2e-6] = 0
    record["cmp_clk"] = (time, strobe)
    with pytest.raises(ValueError):
        endpoint.reference_error(record, 0.6, [0.9e-6, 1.9e-6])


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * time)
    assert waves.crossings(time, value, 0.5) == pytest.approx([1 / 12], abs=1e-3)
    assert waves.crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 12], abs=1e-3)


def test_sample_outside_the_record_fails():
    with pytest.raises(ValueError):
        waves.at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_reads_named_columns(tmp_path):
    path = write(tmp_path / "w.txt", " time v(ref) v(done)\n 0 0.9 0\n 1e-9 0.8 1.2\n")
    record = waves.read_wrdata(path, ["ref", "done"])
    assert record["ref"][1] == pytest.approx([0.9, 0.8])
    assert record["done"][0] == pytest.approx([0, 1e-9])


@pytest.mark.parametrize("text", ["", " time v(ref)\n 0 0.9\n 1e-9 0.8\n", " time v(done) v(ref)\n 0 0 0.9\n 1e-9 1 0.8\n",
                                  " time v(ref) v(done)\n 0 nan 0\n 1e-9 0.8 1\n", " time v(ref) v(done)\n 0 0.9\n"])
def test_wrdata_refuses_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        waves.read_wrdata(write(tmp_path / "w.txt", text), ["ref", "done"])


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "none.txt", ["ref"])


def test_ideal_codes_have_no_gain_error():
    volts, codes = ideal()
    assert endpoint.gain_error_pct(volts, codes, VREF) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gain, expected", [(1.003, 0.3), (0.994, -0.6), (1.006, 0.6)])
def test_gain_error_known_answer_and_sign(gain, expected):
    volts, _ = ideal()
    codes = gain * (volts / LSB - 0.5) - 2
    assert endpoint.gain_error_pct(volts, codes, VREF) == pytest.approx(expected, abs=1e-9)


def test_gain_error_ignores_offset_and_inner_levels():
    volts, codes = ideal()
    codes = codes.copy()
    codes[1:-1] += 3
    assert endpoint.gain_error_pct(volts, codes + 5, VREF) == pytest.approx(0, abs=1e-9)


def test_gain_error_of_the_measured_top_code():
    volts, codes = ideal()
    codes = codes.copy()
    codes[-1] = 994
    assert endpoint.gain_error_pct(volts, codes, VREF) == pytest.approx(3 / 959 * 100, rel=1e-9)


def test_gain_error_scales_with_the_reference():
    volts, codes = ideal()
    assert endpoint.gain_error_pct(volts * 2, codes, 2 * VREF) == pytest.approx(0, abs=1e-9)
    assert endpoint.gain_error_pct(volts, codes, 2 * VREF) == pytest.approx(100, abs=1e-9)


@pytest.mark.parametrize("volts, codes, vref", [([0.1, 0.2], [1, 2], VREF), ([0.1, 0.2, 0.3], [1, 2], VREF),
                                                ([0.3, 0.2, 0.1], [1, 2, 3], VREF), ([0.1, 0.2, 0.3], [1, np.nan, 3], VREF),
                                                ([0.1, 0.2, 0.3], [1, 2, 3], 0.0), ([0.1, 0.2, 0.3], [1, 2, 3], -0.9)])
def test_bad_gain_inputs_fail(volts, codes, vref):
    with pytest.raises(ValueError):
        endpoint.gain_error_pct(volts, codes, vref)
