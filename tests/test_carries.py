import numpy as np
import pytest

from analysis import carries


def quantise(inputs, edges):
    """Codes of a converter whose code k starts at edges[k - first], first being the code below edges[0]."""
    return np.searchsorted(edges, inputs, side="right")


def test_ideal_steps_give_zero_dnl():
    inputs = np.arange(-1.25, 1.26, 0.25) + 512
    codes = 511 + quantise(inputs, [511.9, 512.9])
    found = carries.transitions(inputs, codes)
    assert found == pytest.approx({512: 511.875, 513: 512.875})
    assert carries.dnl(found) == pytest.approx({512: 0.0})


def test_wide_code_gives_positive_dnl():
    inputs = np.arange(-1.25, 1.76, 0.25) + 512
    codes = 511 + quantise(inputs, [511.9, 513.4])
    assert carries.dnl(carries.transitions(inputs, codes)) == pytest.approx({512: 0.5})


def test_narrow_code_gives_negative_dnl():
    inputs = np.arange(-1.25, 1.26, 0.25) + 512
    codes = 511 + quantise(inputs, [511.9, 512.4])
    assert carries.dnl(carries.transitions(inputs, codes)) == pytest.approx({512: -0.5})


def test_missing_code_gives_minus_one():
    inputs = np.array([511.0, 511.5, 512.0, 512.5, 513.0])
    codes = np.array([510, 511, 511, 513, 514])
    found = carries.transitions(inputs, codes)
    assert found[512] == found[513] == pytest.approx(512.25)
    assert carries.dnl(found)[512] == pytest.approx(-1.0)
    assert carries.dnl(found)[511] == pytest.approx(0.0)
    assert carries.dnl(found)[513] == pytest.approx(-0.5)


def test_falling_inputs_fail():
    with pytest.raises(ValueError):
        carries.transitions([513.0, 512.0, 511.0], [513, 512, 511])


def test_falling_codes_fail():
    with pytest.raises(ValueError):
        carries.transitions([511.0, 512.0, 513.0], [512, 511, 513])


def test_garbled_sweeps_fail():
    with pytest.raises(ValueError):
        carries.transitions([511.0, 512.0], [511])
    with pytest.raises(ValueError):
        carries.transitions([], [])
