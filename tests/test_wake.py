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
