import numpy as np
import pytest

import model
from analysis import agreement

PERIOD = 250e-9
VDDD = 1.2
PLATES = model.binary_plates() * (1 + 0.002 * np.sin(np.arange(11)))
LOG = "\n".join(f"plate_capacitance {bit} {value:.6e}" for bit, value in enumerate(PLATES))


def conversions(codes, volts, total=8.4e-12, offsets=None, drift=0.0, ref=0.8976, drop=None):
    """Waveforms of back-to-back conversions written from the charge equation, on a 1 ns grid."""
    count = len(codes)
    offsets = np.zeros(count) if offsets is None else np.asarray(offsets)
    time = np.arange(0, 1e-6 + count * 4e-6, 1e-9)
    trk, strobe = np.full(time.size, VDDD), np.zeros(time.size)
    difference = np.zeros(time.size)
    for level, (code, vin) in enumerate(zip(codes, volts)):
        start = 1e-6 + level * 4e-6
        inside = (time >= start) & (time < start + 3e-6)
        trk[inside] = 0.0
        rows = agreement.trial_plates(code)
        for trial in range(10):
            if drop == (level, trial):
                continue
            cycle = (time >= start + trial * PERIOD) & (time < start + (trial + 1) * PERIOD)
            difference[cycle] = ((ref * rows[trial] @ PLATES - PLATES.sum() * vin) / total + offsets[level]
                                 + drift * (time[cycle] - start))
            strobe[cycle & (time >= start + (trial + 0.5) * PERIOD)] = VDDD
    y = np.full(time.size, 0.6)
    return {"trk": (time, trk), "cmp_clk": (time, strobe), "x": (time, 0.6 + difference), "y": (time, y),
            "ref": (time, np.full(time.size, ref))}


CODES = np.array([31, 168, 306, 443, 581, 718, 856, 993])
VOLTS = (np.array([32, 169, 306, 443, 580, 717, 854, 991]) + 0.5) * 0.9 / 1024


@pytest.mark.parametrize("total", [8.4e-12, 16.8e-12])
@pytest.mark.parametrize("drift", [30.0, -30.0])
def test_capacitance_offsets_and_drift_come_back(total, drift):
    offsets = np.linspace(1.0e-3, 0.8e-3, 8) * np.array([1, -1, 1, 1, -1, 1, 1, 1])
    record = conversions(CODES, VOLTS, total, offsets, drift)
    found, levels, slope, residual = agreement.sampled_state(record, PLATES, CODES, VOLTS, VDDD / 2, lead=3e-9)
    assert found == pytest.approx(total, rel=1e-4)
    assert levels == pytest.approx(offsets, abs=2e-7)
    assert slope == pytest.approx(drift, rel=1e-3)
    assert residual < 1e-6


def test_a_missing_strobe_fails():
    record = conversions(CODES, VOLTS, drop=(3, 6))
    with pytest.raises(ValueError):
        agreement.sampled_state(record, PLATES, CODES, VOLTS, VDDD / 2)


@pytest.mark.parametrize("codes, volts", [(CODES[:7], VOLTS), (np.append(CODES[:7], 1024), VOLTS)])
def test_codes_that_do_not_fit_the_levels_fail(codes, volts):
    with pytest.raises(ValueError):
        agreement.sampled_state(conversions(CODES, VOLTS), PLATES, codes, volts, VDDD / 2)


def test_trial_plates_follow_the_register():
    rows = agreement.trial_plates(0b1000000001)
    assert list(rows[0, :10]) == [0] * 9 + [1]
    assert list(rows[1, :10]) == [0] * 8 + [1, 1]
    assert list(rows[9, :10]) == [1] + [0] * 8 + [1]
    assert not rows[:, 10].any()


def test_plates_are_read_from_the_log():
    assert agreement.plate_capacitances(LOG) == pytest.approx(PLATES, rel=1e-6)


@pytest.mark.parametrize("text", [
    LOG.replace("plate_capacitance 4 ", "plate_capacitance 44 "),
    LOG + "\nplate_capacitance 3 1e-15",
    LOG.replace("plate_capacitance 9 ", "plate_capacitance 9 x"),
    LOG.replace("plate_capacitance 2 ", "plate_capacitance 2 -"),
    "",
])
def test_garbled_plate_lines_fail(text):
    with pytest.raises(ValueError):
        agreement.plate_capacitances(text)


def droops(amplitudes, q=0.7, w0=2 * np.pi * 30e6):
    time = np.arange(0, 1.2e-6, 0.1e-9)
    ref = np.full(time.size, 0.9)
    switches = 100e-9 + PERIOD * np.arange(len(amplitudes))
    for switch, amplitude in zip(switches, amplitudes):
        after = time >= switch + 3e-9
        ref[after] -= amplitude * model.step_error(time[after] - switch - 3e-9, q, w0)
    return time, ref, switches


@pytest.mark.parametrize("amplitudes, deepest", [((0.05, 0.1, 0.02), 1), ((0.1, 0.05, 0.02), 0)])
def test_the_deepest_droop_is_fitted(amplitudes, deepest):
    time, ref, switches = droops(amplitudes)
    fit, index, extreme = agreement.deepest_recovery(time, ref, switches, PERIOD)
    assert index == deepest
    assert extreme == pytest.approx(switches[deepest] + 3e-9, abs=0.2e-9)
    assert fit["q"] == pytest.approx(0.7, rel=0.02)
    assert fit["w0"] == pytest.approx(2 * np.pi * 30e6, rel=0.02)
    assert fit["amplitude"] == pytest.approx(0.1, rel=0.02)


@pytest.mark.parametrize("name, text", [("offset", "offset 1e-3\noffset 2e-3"), ("offset", "offset"),
                                        ("offset", "offset nan"), ("offset", "offsets 1e-3")])
def test_echoed_values_must_be_one_number(name, text):
    with pytest.raises(ValueError):
        agreement.echoed(text, name)


def strobe_log(inputs, decisions, vdd=1.2):
    levels = {0: (vdd, 0.02), 1: (0.7, 0.7), 2: (0.02, vdd)}
    return "\n".join(f"strobe {index} {value:.6e} {levels[state][0]} {levels[state][1]}"
                     for index, (value, state) in enumerate(zip(inputs, decisions)))


STEPS = (np.arange(8) - 3.5) * 0.3e-3 - 0.5e-3


@pytest.mark.parametrize("turn", [1, 4, 7])
def test_the_threshold_lies_where_the_decision_turns(turn):
    decisions = [0] * turn + [2] * (8 - turn)
    threshold = agreement.strobe_threshold(strobe_log(STEPS, decisions), 8, 1.2)
    assert threshold == pytest.approx((STEPS[turn - 1] + STEPS[turn]) / 2, abs=1e-9)


def test_an_undecided_strobe_at_the_turn_is_the_threshold():
    threshold = agreement.strobe_threshold(strobe_log(STEPS, [0, 0, 0, 1, 2, 2, 2, 2]), 8, 1.2)
    assert threshold == pytest.approx(STEPS[3], abs=1e-9)


@pytest.mark.parametrize("decisions", [[0] * 8, [2] * 8, [2, 2, 2, 2, 0, 0, 0, 0], [0, 0, 2, 0, 2, 2, 2, 2],
                                       [0, 1, 1, 2, 2, 2, 2, 2], [0, 0, 1, 0, 2, 2, 2, 2]])
def test_decisions_that_do_not_turn_once_fail(decisions):
    with pytest.raises(ValueError):
        agreement.strobe_threshold(strobe_log(STEPS, decisions), 8, 1.2)


@pytest.mark.parametrize("text", [
    strobe_log(STEPS[:7], [0, 0, 0, 2, 2, 2, 2]),
    strobe_log(STEPS[::-1], [0, 0, 0, 2, 2, 2, 2, 2]),
    strobe_log(STEPS, [0, 0, 0, 2, 2, 2, 2, 2]).replace("strobe 5 ", "strobe 5 x"),
])
def test_garbled_strobe_lines_fail(text):
    with pytest.raises(ValueError):
        agreement.strobe_threshold(text, 8, 1.2)


def latch(starts, delays, vdd=1.2):
    time = np.arange(0, starts[-1] + 45e-9, 0.05e-9)
    common = np.full(time.size, vdd)
    for start, delay in zip(starts, delays):
        falling = (time >= start) & (time < start + 35e-9)
        common[falling] = vdd - 0.25 * vdd * (time[falling] - start) / delay
    return {"out_p": (time, common), "out_n": (time, common)}


@pytest.mark.parametrize("delays", [[8e-9, 9e-9, 8.5e-9], [16e-9, 17e-9, 18e-9]])
def test_integration_time_is_the_median_fall_to_three_quarters(delays):
    starts = 9e-9 + 45e-9 * np.arange(3)
    assert agreement.integration_time(latch(starts, delays), starts, 1.2) == pytest.approx(np.median(delays), rel=1e-3)


def test_a_strobe_whose_latch_never_starts_fails():
    starts = 9e-9 + 45e-9 * np.arange(3)
    with pytest.raises(ValueError):
        agreement.integration_time(latch(starts, [8e-9, 1e-6, 8e-9]), starts, 1.2)


@pytest.mark.parametrize("size", [-0.5e-3, 0.3e-3])
def test_the_kick_at_the_integration_time_is_read_with_its_sign(size):
    time = np.arange(0, 2e-6, 0.1e-9)
    strobes = np.array([0.5e-6, 1.0e-6, 1.5e-6])
    x = np.full(time.size, 0.6)
    for strobe in strobes:
        after = time >= strobe
        x[after] += size * np.exp(-(time[after] - strobe) / 4e-9) - size * np.exp(-(time[after] - strobe) / 4e-9) * (
            time[after] > strobe + 100e-9)
    record = {"x": (time, x), "y": (time, np.full(time.size, 0.6))}
    assert agreement.kick(record, strobes, 8e-9) == pytest.approx(size * np.exp(-2), rel=1e-2)
    assert agreement.kick(record, strobes, 4e-9) == pytest.approx(size * np.exp(-1), rel=1e-2)
