import numpy as np
import pytest

import model

REF = 0.9
LSB = REF / 1024
SAMPLES = 4096
CYCLES = 1999
RATE = 250e3
MIDDLE = REF / 2
AMPLITUDE = REF / 2 * 10 ** (-1 / 20)
LEVELS = np.linspace(0.0, REF, 61)


def sine_codes(sampled_error, slopes=True):
    parameters = model.ideal(sampled_error=sampled_error)
    inputs = model.coherent_sine(SAMPLES, CYCLES, AMPLITUDE, MIDDLE)
    rates = model.coherent_slope(SAMPLES, CYCLES, AMPLITUDE, RATE) if slopes else None
    return model.convert(inputs, parameters, slopes=rates)


def harmonic_dbc(codes, order):
    power = model.power_spectrum(codes, CYCLES)
    return 10 * np.log10(power[model.harmonic_bins(CYCLES, SAMPLES, order)[-1]] / power[CYCLES])


def fundamental_phase(codes):
    return np.angle(np.fft.rfft(codes)[CYCLES])


@pytest.mark.parametrize("level_dbc", [-50.0, -56.0])
def test_a_quadratic_error_gives_its_second_harmonic(level_dbc):
    # k (v - m)^2 on a sine of amplitude A holds k A^2 / 2 at twice its frequency
    k = 2 * 10 ** (level_dbc / 20) / AMPLITUDE
    table = model.SampledError(LEVELS, k * (LEVELS - MIDDLE) ** 2, np.zeros(LEVELS.size))
    assert harmonic_dbc(sine_codes(table), 2) == pytest.approx(level_dbc, abs=0.2)


def test_a_cubic_error_gives_its_third_harmonic():
    # k (v - m)^3 holds k A^3 / 4 at three times the frequency
    k = 4 * 10 ** (-50 / 20) / AMPLITUDE**2
    table = model.SampledError(LEVELS, k * (LEVELS - MIDDLE) ** 3, np.zeros(LEVELS.size))
    codes = sine_codes(table)
    assert harmonic_dbc(codes, 3) == pytest.approx(-50.0, abs=0.2)
    assert harmonic_dbc(codes, 2) < -80


def test_a_lag_that_grows_with_the_input_gives_a_second_harmonic():
    # lag t1 (v - m) times the slope A w cos: t1 A^2 w / 2 at twice the frequency
    omega = 2 * np.pi * CYCLES / SAMPLES * RATE
    t1 = 2 * 10 ** (-50 / 20) / (AMPLITUDE * omega)
    table = model.SampledError(LEVELS, np.zeros(LEVELS.size), t1 * (LEVELS - MIDDLE))
    assert harmonic_dbc(sine_codes(table), 2) == pytest.approx(-50.0, abs=0.2)
    assert harmonic_dbc(sine_codes(table, slopes=False), 2) < -80


@pytest.mark.parametrize("lag", [40e-9, 80e-9])
def test_a_lag_delays_the_sine(lag):
    table = model.SampledError(LEVELS, np.zeros(LEVELS.size), np.full(LEVELS.size, lag))
    omega = 2 * np.pi * CYCLES / SAMPLES * RATE
    shift = fundamental_phase(sine_codes(table)) - fundamental_phase(sine_codes(model.SampledError()))
    assert -shift / omega == pytest.approx(lag, rel=0.02)


@pytest.mark.parametrize("slope, code", [(1e5, 498), (-1e5, 502), (0.0, 500)])
def test_a_rising_input_is_sampled_low(slope, code):
    lag = 2 * LSB / 1e5
    table = model.SampledError(np.array([0.0, REF]), np.zeros(2), np.full(2, lag))
    assert model.convert([500.5 * LSB], model.ideal(sampled_error=table), slopes=[slope])[0] == code


@pytest.mark.parametrize("vin, shift", [(0.2, 0), (0.4, 2), (0.6, 4), (0.8, 4), (0.05, 0)])
def test_the_error_is_interpolated_between_levels_and_held_beyond(vin, shift):
    table = model.SampledError(np.array([0.2, 0.6]), np.array([0.0, 4 * LSB]), np.zeros(2))
    vin = (round(vin / LSB) + 0.25) * LSB
    ideal = model.convert([vin], model.ideal())[0]
    assert model.convert([vin], model.ideal(sampled_error=table))[0] - ideal == shift


def test_no_table_and_no_slopes_leave_the_codes_alone():
    inputs = np.random.default_rng(5).uniform(0, REF, 200)
    plain = model.convert(inputs, model.ideal())
    assert np.array_equal(model.convert(inputs, model.ideal(), slopes=np.full(200, 3e5)), plain)
    assert np.array_equal(model.convert(inputs, model.ideal(sampled_error=model.SampledError())), plain)


@pytest.mark.parametrize("levels, error, lag", [
    ([0.45], [0.0], [0.0]),
    ([], [], []),
    ([0.0, 0.9], [0.0], [0.0, 0.0]),
    ([0.0, 0.9], [0.0, 0.0], [0.0]),
    ([0.9, 0.0], [0.0, 0.0], [0.0, 0.0]),
    ([0.0, 0.0], [0.0, 0.0], [0.0, 0.0]),
    ([0.0, 0.9], [0.0, np.nan], [0.0, 0.0]),
    ([0.0, 0.9], [0.0, 0.0], [np.inf, 0.0]),
    ([[0.0, 0.9]], [[0.0, 0.0]], [[0.0, 0.0]]),
])
def test_a_missing_or_garbled_table_fails(levels, error, lag):
    with pytest.raises(ValueError):
        model.SampledError(np.array(levels), np.array(error), np.array(lag))


def test_a_table_of_the_wrong_kind_fails():
    with pytest.raises(ValueError):
        model.ideal(sampled_error={"levels": [0.0, 0.9], "error": [0.0, 0.0], "lag": [0.0, 0.0]})


@pytest.mark.parametrize("slopes", [[1e5], [1e5, 1e5, 1e5], [1e5, np.nan]])
def test_slopes_that_do_not_match_the_inputs_fail(slopes):
    with pytest.raises(ValueError):
        model.convert([0.1, 0.2], model.ideal(), slopes=slopes)


def test_the_slope_of_a_coherent_sine():
    fine = 64
    dense = model.coherent_sine(SAMPLES * fine, CYCLES, AMPLITUDE, MIDDLE)
    step = 1 / (RATE * fine)
    difference = (np.roll(dense, -1) - np.roll(dense, 1))[::fine] / (2 * step)
    slopes = model.coherent_slope(SAMPLES, CYCLES, AMPLITUDE, RATE)
    assert slopes == pytest.approx(difference, abs=1e-3 * slopes.max())
    assert slopes.max() == pytest.approx(AMPLITUDE * 2 * np.pi * CYCLES / SAMPLES * RATE, rel=1e-6)
    with pytest.raises(ValueError):
        model.coherent_slope(SAMPLES, 2048, AMPLITUDE, RATE)
    with pytest.raises(ValueError):
        model.coherent_slope(SAMPLES, CYCLES, AMPLITUDE, 0.0)
