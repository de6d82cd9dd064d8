import re

import numpy as np
import pytest

import model
from analysis import model_inputs

REF = 0.9
LSB = REF / 1024
VDDD = 1.2
PLATES = model.binary_plates()


def at_x(lsb):
    """A shift in LSB as seen on X."""
    parameters = model.ideal()
    return lsb * LSB * parameters.plate_capacitance.sum() / parameters.total_capacitance


def rising(lsb):
    return model.ThresholdRise(np.array([0.0, 1.0]), np.array([0.0, at_x(lsb)]))


@pytest.mark.parametrize("vin, code", [(100.25, 100), (500.25, 501), (900.25, 902)])
def test_a_rise_of_two_lsb_at_full_share_moves_the_transitions_by_its_share(vin, code):
    # keep while (c - vin) LSB <= 2 LSB * c / 1024, so c <= vin / (1 - 2 / 1024)
    assert model.convert([vin * LSB], model.ideal(threshold_rise=rising(2)))[0] == code


@pytest.mark.parametrize("vin, code", [(100.75, 100), (500.75, 499), (900.75, 898)])
def test_a_falling_threshold_lowers_the_codes(vin, code):
    assert model.convert([vin * LSB], model.ideal(threshold_rise=rising(-2)))[0] == code


def step_at_half(lsb):
    return model.ThresholdRise(np.array([0.0, 511 / 1024, 0.5, 1.0]), np.array([0.0, 0.0, at_x(lsb), at_x(lsb)]))


@pytest.mark.parametrize("vin, code", [(300.25, 300), (510.25, 512), (600.25, 602)])
def test_a_rise_from_the_msb_on_moves_only_the_upper_codes(vin, code):
    assert model.convert([vin * LSB], model.ideal(threshold_rise=step_at_half(2)))[0] == code


def test_only_the_rise_above_no_plate_counts():
    inputs = np.random.default_rng(5).uniform(0, REF, 300)
    lifted = model.ThresholdRise(np.array([0.0, 1.0]), np.array([at_x(1), at_x(3)]))
    assert np.array_equal(model.convert(inputs, model.ideal(threshold_rise=lifted)),
                          model.convert(inputs, model.ideal(threshold_rise=rising(2))))


def test_the_rise_adds_to_the_offset():
    inputs = np.random.default_rng(6).uniform(0.05, 0.85, 300)
    both = model.ideal(comparator_offset=at_x(1), threshold_rise=rising(2))
    assert not np.array_equal(model.convert(inputs, both), model.convert(inputs, model.ideal(threshold_rise=rising(2))))
    assert model.convert([500.25 * LSB], both)[0] == 502


@pytest.mark.parametrize("shares, rise", [
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0]),
    ([1.0, 0.0], [0.0, 0.0]),
    ([0.0, 0.5, 0.5], [0.0, 1e-4, 2e-4]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([-0.1, 1.0], [0.0, 1e-4]),
    ([0.0, 1.5], [0.0, 1e-4]),
])
def test_a_missing_or_garbled_rise_table_fails(shares, rise):
    with pytest.raises(ValueError):
        model.ThresholdRise(np.array(shares), np.array(rise))


def test_a_rise_table_of_the_wrong_kind_fails():
    with pytest.raises(ValueError):
        model.ideal(threshold_rise=model.StrobeLoss())


STEPS = (0.8e-3, 0.4e-3, 0.2e-3, 0.1e-3, 0.05e-3)


def bisection_log(thresholds, starts, drift=0.0, steps=STEPS):
    """The threshold deck's strobe lines for a comparator whose threshold in each state is given: each state starts
    at its start, moves up after a kept bit and down after a dropped one, and drifts by drift between strobes."""
    lines = ["Note: no compatibility mode selected"]
    for state, (threshold, start) in enumerate(zip(thresholds, starts)):
        difference = start
        for index in range(len(steps) + 1):
            kept = difference <= threshold
            lines.append(f"strobe {state} {index} {difference:.6e} {2e-6 if kept else VDDD:.6g}")
            if index < len(steps):
                difference += (steps[index] if kept else -steps[index]) + drift
    return "\n".join(lines) + "\n"


COUNTS = [len(STEPS) + 1] * 3


@pytest.mark.parametrize("thresholds", [(0.137e-3, 0.353e-3, 0.962e-3), (0.962e-3, -0.353e-3, 0.137e-3)])
@pytest.mark.parametrize("drift", [0.0, 10e-6, -10e-6])
def test_the_bisection_gives_back_each_threshold(thresholds, drift):
    log = bisection_log(thresholds, (0.0, 0.2e-3, 0.5e-3), drift)
    found, widths = model_inputs.strobed_threshold(log, COUNTS, VDDD, STEPS[-1])
    assert found == pytest.approx(np.array(thresholds), abs=STEPS[-1] / 2 + abs(drift) * 2)
    assert np.all(np.abs(widths) <= STEPS[-1] * 1.001 + 4 * abs(drift))


GOOD = bisection_log((0.14e-3, 0.35e-3, 0.96e-3), (0.0, 0.2e-3, 0.5e-3))


@pytest.mark.parametrize("log", [
    "",
    "\n".join(line for line in GOOD.splitlines() if not line.startswith("strobe 1 3 ")),
    GOOD + "strobe 2 6 1e-3 1.2\n",
    GOOD.replace("strobe 1 2 ", "strobe 1 9 "),
    re.sub(r"^strobe 2 4 \S+", "strobe 2 4 abc", GOOD, flags=re.M),
    re.sub(r"^(strobe 0 3 \S+) \S+", r"\1 0.6", GOOD, flags=re.M),
    re.sub(r"^(strobe 0 3 \S+) \S+", r"\1 nan", GOOD, flags=re.M),
    bisection_log((0.14e-3, 0.35e-3, 3e-3), (0.0, 0.2e-3, 0.5e-3)),
])
def test_a_missing_or_garbled_strobe_log_fails(log):
    with pytest.raises(ValueError):
        model_inputs.strobed_threshold(log, COUNTS, VDDD, STEPS[-1])


def test_decisions_that_cross_by_more_than_the_tolerance_fail():
    lines = GOOD.splitlines()
    kept = [index for index, line in enumerate(lines) if line.startswith("strobe 1 ") and line.endswith(" 2e-06")]
    state, strobe, _, dec = lines[kept[0]].split()[1:]
    lines[kept[0]] = f"strobe {state} {strobe} 0.9e-3 {dec}"
    with pytest.raises(ValueError):
        model_inputs.strobed_threshold("\n".join(lines) + "\n", COUNTS, VDDD, STEPS[-1])


def test_the_rise_follows_the_share_of_the_array_on_ref():
    offset, rise = model_inputs.threshold_rise([0, 512, 511, 1023], [0.1e-3, 0.35e-3, 0.34e-3, 0.95e-3], PLATES)
    assert offset == pytest.approx(0.1e-3)
    assert rise.shares == pytest.approx([0.0, 511 / 1024, 512 / 1024, 1023 / 1024])
    assert rise.rise == pytest.approx([0.0, 0.24e-3, 0.25e-3, 0.85e-3])


@pytest.mark.parametrize("codes, thresholds", [
    ([512, 1023], [0.35e-3, 0.95e-3]),
    ([0, 512, 1023], [0.1e-3, 0.35e-3]),
])
def test_thresholds_without_no_plate_or_their_codes_fail(codes, thresholds):
    with pytest.raises(ValueError):
        model_inputs.threshold_rise(codes, thresholds, PLATES)


def test_every_bit_on_ref_stays_at_a_share_of_one_with_no_termination_plate():
    # plates whose every-bit share rounds to 1 + 2e-16 when the termination plate reads zero
    plates = np.array([7.339624454465923e-15, 1.4976400185716216e-14, 2.964058320422042e-14, 6.067215821420821e-14,
                       1.2152391209678548e-13, 2.35317538126749e-13, 4.806956005937562e-13, 9.58786906347199e-13,
                       1.8999030599024475e-12, 3.860415480677722e-12, 0.0])
    assert ((np.array([1023])[:, None] >> np.arange(10)) & 1) @ plates[:10] / plates.sum() > 1
    offset, rise = model_inputs.threshold_rise([0, 512, 1023], [0.1e-3, 0.35e-3, 0.95e-3], plates)
    assert rise.shares[-1] == 1.0 and rise.rise[-1] == pytest.approx(0.85e-3)
