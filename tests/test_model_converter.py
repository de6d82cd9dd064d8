import numpy as np
import pytest

import model

REF = 0.9
LSB = REF / 1024


def at_x(lsb, parameters):
    """An input-referred shift in LSB as seen on X."""
    return lsb * LSB * parameters.plate_capacitance.sum() / parameters.total_capacitance


def test_ideal_codes_are_the_floor_of_the_input():
    inputs = np.random.default_rng(2).uniform(0, REF, 300)
    expected = np.clip(np.floor(inputs / LSB), 0, 1023)
    assert np.array_equal(model.convert(inputs, model.ideal()), expected)


@pytest.mark.parametrize("shift, code", [(1, 501), (2, 502), (-1, 499), (-2, 498)])
def test_comparator_threshold_moves_codes_by_its_size_and_sign(shift, code):
    parameters = model.ideal()
    parameters = model.ideal(comparator_offset=at_x(shift, parameters))
    assert model.convert([500.25 * LSB], parameters)[0] == code


@pytest.mark.parametrize("shift, code", [(1, 499), (2, 498), (-1, 501)])
def test_sampling_offset_moves_codes_against_its_sign(shift, code):
    parameters = model.ideal()
    parameters = model.ideal(sampling_offset=at_x(shift, parameters))
    assert model.convert([500.25 * LSB], parameters)[0] == code


def test_a_low_reference_raises_the_codes():
    low = model.ideal(reference=REF * 0.995)
    assert model.convert([0.8], low)[0] == int(np.floor(0.8 / (REF * 0.995) * 1024))
    assert model.convert([0.8], low)[0] - model.convert([0.8], model.ideal())[0] == 4


def test_tracking_memory_pulls_towards_the_last_code():
    parameters = model.ideal(memory=0.01)
    after_top = model.convert([REF - LSB / 2, 0.45 + LSB / 2], parameters)[1]
    after_bottom = model.convert([0.0, 0.45 + LSB / 2], parameters)[1]
    assert after_top - 512 == pytest.approx(5, abs=1)
    assert after_bottom - 512 == pytest.approx(-5, abs=1)


def test_drift_of_x_lowers_later_decisions():
    parameters = model.ideal()
    drifting = model.ideal(leakage=at_x(1, parameters) / 1e-6)
    inputs = np.linspace(0.1, 0.8, 50)
    difference = model.convert(inputs, drifting) - model.convert(inputs, model.ideal())
    assert np.all(difference <= 0) and difference.min() <= -2


def test_a_slow_buffer_leaves_ref_low_and_codes_high():
    slow = model.ideal(buffer_q=0.6, buffer_w0=2 * np.pi * 1e6, load_capacitance=10e-12)
    inputs = np.linspace(0.05, 0.85, 40)
    difference = model.convert(inputs, slow) - model.convert(inputs, model.ideal())
    assert np.all(difference >= 0) and difference.max() >= 5


def test_droop_recovers_by_the_strobe_with_a_fast_buffer():
    fast = model.ideal(buffer_q=0.6, buffer_w0=2 * np.pi * 40e6, load_capacitance=10e-12)
    inputs = np.linspace(0.05, 0.85, 40)
    assert np.array_equal(model.convert(inputs, fast), model.convert(inputs, model.ideal()))


def test_delivered_charge_of_the_first_trials():
    charges = model.delivered_charges(0.45, 0, model.ideal())
    unit = model.binary_plates()[0]
    assert charges[0] == pytest.approx(512 * unit * (REF - 0.45), rel=1e-9)
    assert charges[1] == pytest.approx(256 * unit * (REF + 512 * unit * REF / model.ideal().total_capacitance), rel=0.01)


def test_noise_draws_repeat_with_their_seed():
    parameters = model.Parameters(comparator_noise=200e-6)
    inputs = np.full(200, 0.45 + 0.3 * LSB)
    first, again = model.convert(inputs, parameters, seed=4), model.convert(inputs, parameters, seed=4)
    other = model.convert(inputs, parameters, seed=5)
    quiet = model.convert(inputs, parameters, noise=False)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.unique(quiet).size == 1
    assert np.unique(first).size > 1


def test_sampling_noise_is_kt_over_c_of_x_and_y():
    parameters = model.Parameters(parasitic_capacitance=0.2e-12, held_capacitance=3e-12, temperature=300)
    total = parameters.plate_capacitance.sum() + 0.2e-12
    expected = np.sqrt(1.380649e-23 * 300 * (1 / total + 1 / 3e-12))
    assert parameters.sampling_noise == pytest.approx(expected, rel=1e-9)
    hot = model.Parameters(temperature=600).sampling_noise
    assert hot == pytest.approx(np.sqrt(2) * model.Parameters(temperature=300).sampling_noise, rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"plate_capacitance": np.ones(10) * 1e-15},
    {"plate_capacitance": -model.binary_plates()},
    {"plate_capacitance": np.full(11, np.nan)},
    {"reference": -0.9},
    {"held_capacitance": 0.0},
])
def test_bad_parameters_fail(changes):
    with pytest.raises(ValueError):
        model.Parameters(**changes)


def test_an_input_that_is_no_number_fails():
    with pytest.raises(ValueError):
        model.convert([0.1, np.nan], model.ideal())


def test_reference_noise_counts_with_the_plates_on_ref():
    noisy = model.ideal(reference_noise=2e-3)
    near_top = np.full(200, 900.5 * LSB)
    near_bottom = np.full(200, 3.5 * LSB)
    assert np.unique(model.convert(near_top, noisy, seed=7)).size > 1
    assert np.unique(model.convert(near_bottom, noisy, seed=7)).size == 1
    assert np.array_equal(model.convert(near_top, noisy, seed=7), model.convert(near_top, noisy, seed=7))
    assert np.unique(model.convert(near_top, noisy, noise=False)).size == 1
