import numpy as np
import pytest

import model

F0 = 20e6


def recovery(q, w0, amplitude=0.06, final=0.9, noise=0.0):
    time = np.arange(0, 240e-9, 0.2e-9) + 1e-6
    value = final - amplitude * model.step_error(time - time[0], q, w0)
    return time, value + noise * np.random.default_rng(5).standard_normal(time.size)


@pytest.mark.parametrize("q", [0.45, 0.5, 0.6, 1.2])
@pytest.mark.parametrize("frequency", [F0, 2 * F0])
def test_q_and_w0_come_back(q, frequency):
    w0 = 2 * np.pi * frequency
    fit = model.fit_step(*recovery(q, w0))
    assert fit["q"] == pytest.approx(q, rel=0.01)
    assert fit["w0"] == pytest.approx(w0, rel=0.01)
    assert fit["amplitude"] == pytest.approx(0.06, rel=0.01)
    assert fit["final"] == pytest.approx(0.9, abs=1e-5)


def test_a_held_final_value_and_some_noise():
    w0 = 2 * np.pi * F0
    fit = model.fit_step(*recovery(0.6, w0, noise=1e-4), final=0.9)
    assert fit["q"] == pytest.approx(0.6, rel=0.02)
    assert fit["w0"] == pytest.approx(w0, rel=0.02)
    assert fit["final"] == 0.9


def test_a_rising_recovery_keeps_its_sign():
    fit = model.fit_step(*recovery(0.7, 2 * np.pi * F0, amplitude=-0.03))
    assert fit["amplitude"] == pytest.approx(-0.03, rel=0.01)
    assert fit["q"] == pytest.approx(0.7, rel=0.01)


def test_step_error_starts_flat_at_one_and_decays():
    w0 = 2 * np.pi * F0
    for q in (0.3, 0.5, 0.5 + 1e-9, 0.9):
        error = model.step_error(np.array([-1e-9, 0, 1e-12, 1e-6]), q, w0)
        assert error[:3] == pytest.approx([1, 1, 1], abs=1e-6)
        assert abs(error[3]) < 1e-9
    overshoot = model.step_error(np.linspace(0, 1e-6, 20001), 1.0, w0).min()
    assert overshoot == pytest.approx(-np.exp(-np.pi / np.sqrt(3)), abs=1e-3)


def test_q_of_a_half_is_continuous():
    time = np.linspace(0, 100e-9, 50)
    w0 = 2 * np.pi * F0
    assert model.step_error(time, 0.5, w0) == pytest.approx(model.step_error(time, 0.5 * (1 + 1e-5), w0), abs=1e-4)


@pytest.mark.parametrize("time, value", [
    (np.arange(5.0), np.arange(5.0)),
    (np.arange(20.0), np.full(20, np.nan)),
    (np.arange(20.0)[::-1], np.arange(20.0)),
    (np.arange(20.0), np.arange(19.0)),
])
def test_garbled_steps_fail(time, value):
    with pytest.raises(ValueError):
        model.fit_step(time, value)


def test_a_waveform_that_is_no_step_fails():
    time = np.arange(0, 240e-9, 0.2e-9)
    value = 0.9 + 0.01 * np.sign(np.sin(2 * np.pi * 50e6 * time))
    with pytest.raises(RuntimeError):
        model.fit_step(time, value)
