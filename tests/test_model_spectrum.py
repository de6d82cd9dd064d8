import numpy as np
import pytest

import model

SAMPLES = 4096
CYCLES = 1999


def tone(harmonics=(), noise=0.0, seed=3):
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    signal = np.sin(phase)
    for order, level_dbc in harmonics:
        signal = signal + 10 ** (level_dbc / 20) * np.sin(order * phase)
    return signal + noise * np.random.default_rng(seed).standard_normal(SAMPLES)


@pytest.mark.parametrize("bits", [8, 10, 12])
def test_ideal_quantizer_gives_the_textbook_sndr(bits):
    sine = model.coherent_sine(SAMPLES, CYCLES, 0.5 * (1 - 1e-9), 0.5)
    codes = np.clip(np.floor(sine * 2**bits), 0, 2**bits - 1)
    figures = model.spectral_figures(codes, CYCLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * bits + 1.76, abs=0.1)
    assert figures["enob"] == pytest.approx(bits, abs=0.02)


def test_ideal_model_at_full_scale_and_one_db_below():
    full = model.coherent_sine(SAMPLES, CYCLES, 0.45 * (1 - 1e-9), 0.45)
    assert model.spectral_figures(model.convert(full, model.ideal()), CYCLES)["sndr_db"] == pytest.approx(61.96, abs=0.1)
    below = model.coherent_sine(SAMPLES, CYCLES, 0.45 * 10 ** (-1 / 20), 0.45)
    assert model.spectral_figures(model.convert(below, model.ideal()), CYCLES)["sndr_db"] == pytest.approx(60.96, abs=0.15)


@pytest.mark.parametrize("level", [-50.0, -44.0])
def test_one_harmonic_sets_thd_sfdr_and_sndr(level):
    figures = model.spectral_figures(tone([(2, level)]), CYCLES)
    assert figures["thd_db"] == pytest.approx(level, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(-level, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-level, abs=0.01)


@pytest.mark.parametrize("levels", [(-50.0, -60.0), (-60.0, -50.0)])
def test_the_larger_spur_sets_sfdr_in_either_order(levels):
    figures = model.spectral_figures(tone([(2, levels[0]), (3, levels[1])]), CYCLES)
    assert figures["sfdr_db"] == pytest.approx(50, abs=0.01)
    assert figures["thd_db"] == pytest.approx(10 * np.log10(1e-5 + 1e-6), abs=0.01)


def test_white_noise_of_known_rms():
    sigma = 10 ** (-60 / 20) / np.sqrt(2)
    figures = model.spectral_figures(tone(noise=sigma), CYCLES)
    assert figures["sndr_db"] == pytest.approx(60, abs=0.3)
    assert figures["sfdr_db"] > figures["sndr_db"]


@pytest.mark.parametrize("codes, cycles", [
    (np.full(SAMPLES, np.nan), CYCLES),
    (np.zeros(32), 3),
    (tone(), 2048),
    (tone(), 2 * 1024),
    (tone(), SAMPLES),
    (np.ones((64, 64)), 3),
    (np.full(SAMPLES, 5.0), CYCLES),
])
def test_garbled_records_fail(codes, cycles):
    with pytest.raises(ValueError):
        model.spectral_figures(codes, cycles)


def test_a_record_that_is_not_coherent_cannot_be_made():
    with pytest.raises(ValueError):
        model.coherent_sine(SAMPLES, 2000, 1, 0)


def ramp_codes(parameters, per_code=32):
    inputs = np.linspace(-0.5, 1024.5, 1025 * per_code) * parameters.reference / 1024
    return model.convert(inputs, parameters, noise=False)


@pytest.mark.parametrize("error", [0.5, 1.0, -0.5])
def test_msb_weight_error_shows_at_its_carry(error):
    plates = model.binary_plates()
    plates[9] += error * plates[0]
    dnl = model.dnl(ramp_codes(model.ideal(plate_capacitance=plates)))
    assert dnl[511] == pytest.approx(error, abs=0.04)
    assert np.max(np.abs(np.delete(dnl, 511))) < 0.04


def test_bit_8_weight_error_shows_at_its_carries_and_the_msb_carry():
    plates = model.binary_plates()
    plates[8] -= 0.5 * plates[0]
    dnl = model.dnl(ramp_codes(model.ideal(plate_capacitance=plates)))
    assert dnl[255] == pytest.approx(-0.5, abs=0.04)
    assert dnl[767] == pytest.approx(-0.5, abs=0.04)
    assert dnl[511] == pytest.approx(0.5, abs=0.04)
    assert np.max(np.abs(np.delete(dnl, [255, 511, 767]))) < 0.04


def test_ideal_ramp_has_no_dnl():
    assert np.max(np.abs(model.dnl(ramp_codes(model.ideal())))) < 0.04


@pytest.mark.parametrize("codes", [np.arange(1024), np.linspace(0, 1023, 8192), np.full(8192, 1024),
                                   np.full(8192, -1), np.zeros(8192, int)])
def test_garbled_ramps_fail(codes):
    with pytest.raises(ValueError):
        model.dnl(codes)


def test_inl_sums_the_dnl_of_the_codes_below():
    dnl = np.zeros(8)
    dnl[3], dnl[5] = 0.5, -0.25
    result = model.inl(dnl)
    assert result.tolist() == [0, 0, 0, 0, 0.5, 0.5, 0.25, 0.25]


def test_inl_of_a_wide_code_moves_every_later_code_the_same_way():
    for sign in (1, -1):
        dnl = np.zeros(1024)
        dnl[200] = 0.4 * sign
        result = model.inl(dnl)
        assert result[200] == 0 and result[201] == pytest.approx(0.4 * sign) and result[-1] == pytest.approx(0.4 * sign)


def test_inl_refuses_a_garbled_dnl():
    with pytest.raises(ValueError):
        model.inl([0.0, float("nan"), 0.0])
    with pytest.raises(ValueError):
        model.inl([0.0, 0.1])


@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_dnl_refuses_a_ramp_that_an_offset_keeps_from_one_end(shift):
    inputs = (np.linspace(-0.5, 1024.5, 1025 * 32) - shift) * 0.9 / 1024
    with pytest.raises(ValueError):
        model.dnl(model.convert(inputs, model.ideal(), noise=False))
