import numpy as np
import pytest

from analysis import wake

PERIOD = 250e-9
HIGH = 1.2


def record(ready_edge=8, track=3, length=16, ref_step=0.0, ref_tail=0.0, codes=(511, 511)):
    """pd falls 1 ns before edge 1; ready rises after the given edge; two conversions start at edge 9."""
    time = np.arange(0, 10.5e-6, 0.5e-9)
    clk = np.where((time % PERIOD) < PERIOD / 2, HIGH, 0.0)
    pd_fall = 249e-9
    edge = lambda n: n * PERIOD + 0.2e-9  # noqa: E731
    pd = np.where(time < pd_fall, HIGH, 0.0)
    ready = np.where(time > edge(ready_edge), HIGH, 0.0)
    first = 9
    trk = np.full_like(time, HIGH)
    done = np.zeros_like(time)
    code_bits = {f"code{i}": np.zeros_like(time) for i in range(10)}
    for index in range(2):
        start = first + index * length
        trk[(time > edge(start + track)) & (time < edge(start + length))] = 0
        done[(time > edge(start + 14)) & (time < edge(start + 15))] = HIGH
        for bit in range(10):
            code_bits[f"code{bit}"][time > edge(start + 14)] = HIGH * ((codes[index] >> bit) & 1)
    ref = np.full_like(time, 0.9)
    ref[(time > edge(2)) & (time < edge(6))] -= ref_step
    ref[time > edge(6)] -= ref_tail
    result = {"clk": clk, "pd": pd, "ready": ready, "trk": trk, "ref": ref, "done": done, **code_bits}
    return {name: (time, value) for name, value in result.items()}


def test_nominal_sequence():
    figures = wake.figures(record(), 0.6)
    assert figures["ready_clocks"] == 8
    assert figures["conversion_clocks"] == 16
    assert figures["track_clocks"] == 3
    assert figures["first_code_delta_lsb"] == 0
    assert figures["ref_error_mv"] == pytest.approx(0, abs=1e-9)


def test_ready_one_edge_late_and_long_tracking_are_seen():
    figures = wake.figures(record(ready_edge=9, track=4, length=17), 0.6)
    assert figures["ready_clocks"] == 9
    assert figures["track_clocks"] == 4
    assert figures["conversion_clocks"] == 17


def test_reference_error_and_settling():
    figures = wake.figures(record(ref_step=0.05), 0.6)
    assert figures["ref_error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["ref_settle_us"] == pytest.approx((6 * PERIOD + 0.2e-9 - 249e-9) * 1e6, abs=2e-3)


def test_first_code_difference_both_ways():
    assert wake.figures(record(codes=(509, 511)), 0.6)["first_code_delta_lsb"] == 2
    assert wake.figures(record(codes=(511, 509)), 0.6)["first_code_delta_lsb"] == 2


def test_unsettled_reference_fails():
    data = record()
    time, ref = data["ref"]
    ref = ref.copy()
    ref[(time > 2.5e-6) & (time < 2.5e-6 + 9 * PERIOD)] += 0.01
    data["ref"] = (time, ref)
    with pytest.raises(ValueError):
        wake.figures(data, 0.6)


def test_missing_ready_fails():
    data = record()
    time, _ = data["ready"]
    data["ready"] = (time, np.zeros_like(time))
    with pytest.raises(ValueError):
        wake.figures(data, 0.6)


def test_reference_still_moving_at_ready_counts_its_sign_away():
    for shift in (1e-3, -1e-3):
        data = record()
        time, ref = data["ref"]
        ref = ref.copy()
        ref[time > 10 * PERIOD] += shift
        data["ref"] = (time, ref)
        assert wake.figures(data, 0.6)["ref_error_mv"] == pytest.approx(1.0, rel=1e-6)


def pin_record(wake_dip=0.0, entry_dip=0.0, entry_rise=0.0):
    """pd falls at 0.5 us, ready rises at 2.5 us, pd rises at 8 us; the pin rests at 0.9 V and dips by
    wake_dip between 0.6 and 0.8 us and by entry_dip (or rises by entry_rise) between 8.2 and 8.4 us."""
    time = np.arange(0, 10e-6, 1e-9)
    pd = np.where((time < 0.5e-6) | (time > 8e-6), HIGH, 0.0)
    ready = np.where((time > 2.5e-6) & (time < 8e-6), HIGH, 0.0)
    pin = np.full_like(time, 0.9)
    pin[(time > 0.6e-6) & (time < 0.8e-6)] -= wake_dip
    pin[(time > 8.2e-6) & (time < 8.4e-6)] += entry_rise - entry_dip
    return {"pd": (time, pd), "ready": (time, ready), "vref": (time, pin)}


def test_pin_excursions_are_kept_apart():
    figures = wake.pin_figures(pin_record(wake_dip=0.0165, entry_dip=0.004), 0.6)
    assert figures["vref_wake_mv"] == pytest.approx(16.5, rel=1e-6)
    assert figures["vref_entry_mv"] == pytest.approx(4.0, rel=1e-6)
    figures = wake.pin_figures(pin_record(wake_dip=0.004, entry_dip=0.0165), 0.6)
    assert figures["vref_wake_mv"] == pytest.approx(4.0, rel=1e-6)
    assert figures["vref_entry_mv"] == pytest.approx(16.5, rel=1e-6)


def test_pin_excursion_counts_either_sign_from_rest():
    assert wake.pin_figures(pin_record(entry_rise=0.007), 0.6)["vref_entry_mv"] == pytest.approx(7.0, rel=1e-6)
    data = pin_record(wake_dip=0.002)
    time, pin = data["vref"]
    data["vref"] = (time, pin - 0.05)
    assert wake.pin_figures(data, 0.6)["vref_wake_mv"] == pytest.approx(2.0, rel=1e-6)


def test_pin_without_power_down_entry_fails():
    data = pin_record()
    time, _ = data["pd"]
    data["pd"] = (time, np.where(time < 0.5e-6, HIGH, 0.0))
    with pytest.raises(ValueError):
        wake.pin_figures(data, 0.6)


def test_pin_excursion_without_samples_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        wake.excursion(time, np.zeros_like(time), 2e-6, 3e-6)


def test_trk_glitch_in_power_down_is_ignored():
    data = record()
    time, trk = data["trk"]
    trk = trk.copy()
    trk[(time > 10e-12) & (time < 1e-9)] = 0
    data["trk"] = (time, trk)
    figures = wake.figures(data, 0.6)
    assert figures["conversion_clocks"] == 16
    assert figures["track_clocks"] == 3
    assert figures["ref_settle_us"] == pytest.approx(0, abs=1e-3)
