import numpy as np
import pytest

from analysis import loopgain


def two_pole(frequency, a0=1000.0, p1=1e4, p2=1e7, zero=None):
    s = 2j * np.pi * frequency
    gain = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    if zero:
        gain *= 1 - s / (2 * np.pi * zero)
    return gain


def exact(a0=1000.0, p1=1e4, p2=1e7, zero=None):
    frequency = np.logspace(3, 10, 200001)
    gain = two_pole(frequency, a0, p1, p2, zero)
    index = np.nonzero(np.abs(gain) <= 1)[0][0]
    return 180 + np.degrees(np.unwrap(np.angle(gain)))[index], frequency[index]


FREQUENCY = np.logspace(3, 10, 351)


@pytest.mark.parametrize("p2", [1e7, 3e6, 3e7])
def test_two_pole_loop_matches_the_dense_answer(p2):
    pm, ugf = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, p2=p2))
    want_pm, want_ugf = exact(p2=p2)
    assert pm == pytest.approx(want_pm, abs=0.3)
    assert ugf == pytest.approx(want_ugf, rel=0.01)


def test_known_margin_of_a_two_pole_loop():
    # gbw 10 MHz against a second pole at 10 MHz: about 52 degrees at 7.9 MHz
    pm, ugf = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY))
    assert pm == pytest.approx(51.8, abs=0.5)
    assert ugf == pytest.approx(7.86e6, rel=0.02)


def test_right_half_plane_zero_takes_margin():
    plain, _ = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, p2=3e7))
    with_zero, _ = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, p2=3e7, zero=5e7))
    assert with_zero < plain - 5
    assert with_zero == pytest.approx(exact(p2=3e7, zero=5e7)[0], abs=0.3)


def test_inverted_gain_fails():
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, a0=0.5))


def test_gain_that_never_crosses_fails():
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10 + 0j))


def test_unsorted_frequency_fails():
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY[::-1], two_pole(FREQUENCY))


def test_worst_state_in_either_order():
    assert loopgain.worst({"msb": (61.0, 7e6), "track": (64.0, 6e6)}) == ("msb", (61.0, 7e6))
    assert loopgain.worst({"msb": (64.0, 7e6), "track": (61.0, 6e6)}) == ("track", (61.0, 6e6))
    with pytest.raises(ValueError):
        loopgain.worst({})


def test_read_complex(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("1e3 10 -1\n1e4 5 -3\n1e5 0.5 -0.7\n")
    frequency, gain = loopgain.read_complex(path)
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert gain[1] == pytest.approx(5 - 3j)


@pytest.mark.parametrize("text", ["", "1e3 10\n1e4 5\n1e5 1\n", "1e3 nan 1\n1e4 5 1\n1e5 1 1\n"])
def test_read_complex_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        loopgain.read_complex(path)
