import numpy as np
import pytest

import model

REF = 0.9
LSB = REF / 1024


def at_x(lsb):
    """An input-referred shift in LSB as seen on X."""
    parameters = model.ideal()
    return lsb * LSB * parameters.plate_capacitance.sum() / parameters.total_capacitance


def above(change, threshold=0.2):
    """A loss of change on X - Y from every strobe at which X - Y exceeds threshold."""
    return model.StrobeLoss(np.array([-0.5, threshold - 0.01, threshold + 0.01, 0.5]),
                            np.array([0.0, 0.0, change, change]))


@pytest.mark.parametrize("vin, code", [(100.5, 102), (300.5, 300), (900.5, 900)])
def test_a_loss_above_a_level_raises_the_later_decisions(vin, code):
    # only the MSB trial of 100.5 puts X - Y above 0.2 V; the loss then lowers X - Y for the nine trials after it
    parameters = model.ideal(strobe_loss=above(at_x(-2)))
    assert model.convert([vin * LSB], parameters)[0] == code


def test_a_gain_on_x_lowers_the_code():
    parameters = model.ideal(strobe_loss=above(at_x(2)))
    assert model.convert([100.5 * LSB], parameters)[0] == 98


def test_the_loss_follows_the_decision_of_its_own_strobe():
    # a loss far larger than the MSB step keeps every bit after a rejected MSB
    parameters = model.ideal(strobe_loss=above(at_x(-600)))
    assert model.convert([100.5 * LSB], parameters)[0] == 511


def test_a_loss_that_does_not_follow_x_changes_nothing():
    inputs = np.random.default_rng(3).uniform(0, REF, 200)
    flat = model.StrobeLoss(np.array([-0.5, 0.5]), np.full(2, at_x(-3)))
    assert np.array_equal(model.convert(inputs, model.ideal(strobe_loss=flat)), model.convert(inputs, model.ideal()))


def test_a_loss_that_grows_with_x_bows_the_codes_below_mid_scale():
    differences = np.linspace(-0.5, 0.5, 21)
    loss = model.StrobeLoss(differences, -at_x(1) * np.clip(differences / 0.4, 0, None) ** 2)
    inputs = (np.arange(20, 1000, 7) + 0.5) * LSB
    shift = model.convert(inputs, model.ideal(strobe_loss=loss)) - model.convert(inputs, model.ideal())
    assert np.all(shift >= 0)
    assert shift[inputs < 0.1].max() >= 1
    assert np.all(shift[inputs > 0.46] == 0)


@pytest.mark.parametrize("differences, change", [
    ([0.0], [0.0]),
    ([-0.5, 0.5], [0.0]),
    ([0.5, -0.5], [0.0, 0.0]),
    ([-0.5, 0.5], [0.0, np.nan]),
    ([-0.5, np.inf], [0.0, 0.0]),
])
def test_a_missing_or_garbled_loss_table_fails(differences, change):
    with pytest.raises(ValueError):
        model.StrobeLoss(np.array(differences), np.array(change))


def test_a_loss_table_of_the_wrong_kind_fails():
    with pytest.raises(ValueError):
        model.ideal(strobe_loss=model.SampledError())
