import math

import pytest

from analysis import floating

LOG = """\
Circuit: * pd bench
analog_a            =  -1.234500e-07 from=  1.800000e-05 to=  2.000000e-05
logic_a             =  -8.950000e-07 from=  1.800000e-05 to=  2.000000e-05
pin_v               =  8.999500e-01
final0              =  9.000000e-01
final1              =  6.000000e-01
final10             =  1.200000e+00
@n.xadc.xrefbuf.xm5.nsg13_lv_pmos[ids][length(@n.xadc.xrefbuf.xm5.nsg13_lv_pmos[ids]) - 1] = -5.100000e-08
@n.xadc.xsampler.xmsn9.nsg13_lv_nmos[ids][length(@n.xadc.xsampler.xmsn9.nsg13_lv_nmos[ids]) - 1] = 2.000000e-09
"""


def test_measures_are_read_with_sign_and_scale():
    assert floating.measured(LOG, "analog_a") == pytest.approx(-123.45e-9)
    assert floating.measured(LOG, "pin_v") == pytest.approx(0.89995)


def test_final_ten_is_not_read_as_final_one():
    nets = [f"n{index}" for index in range(11)]
    log = LOG + "".join(f"final{index} = {index / 10}\n" for index in range(2, 10))
    found = floating.finals(log, nets)
    assert found["n1"] == pytest.approx(0.6)
    assert found["n10"] == pytest.approx(1.2)


def test_missing_measure_fails():
    with pytest.raises(ValueError):
        floating.measured(LOG, "leak_a")


def test_garbled_or_repeated_measure_fails():
    with pytest.raises(ValueError):
        floating.measured(LOG.replace("-1.234500e-07", "failed"), "analog_a")
    with pytest.raises(ValueError):
        floating.measured(LOG.replace("-1.234500e-07", "nan"), "analog_a")
    with pytest.raises(ValueError):
        floating.measured(LOG + "analog_a = -1e-9\n", "analog_a")


def test_batch_repeat_of_the_same_value_is_read():
    assert floating.measured(LOG + LOG, "analog_a") == pytest.approx(-123.45e-9)


def test_device_currents_follow_the_paths():
    currents = floating.device_currents(LOG, ["xadc.xrefbuf.xm5", "xadc.xsampler.xmsn9"])
    assert currents["xadc.xrefbuf.xm5"] == pytest.approx(-51e-9)
    assert currents["xadc.xsampler.xmsn9"] == pytest.approx(2e-9)
    with pytest.raises(ValueError):
        floating.device_currents(LOG, ["xadc.xrefbuf.xm5"])


def test_worst_input_in_either_order():
    runs = {"zero": -180e-9, "mid_low": -120e-9, "full": -95e-9}
    assert floating.worst(runs) == ("zero", -180e-9)
    assert floating.worst(dict(reversed(list(runs.items())))) == ("zero", -180e-9)
    assert floating.worst({"zero": -95e-9, "full": -180e-9}) == ("full", -180e-9)


def test_worst_by_magnitude_not_by_sign():
    assert floating.worst({"zero": 40e-9, "full": -30e-9}) == ("zero", 40e-9)
    assert floating.worst({"zero": -40e-9, "full": 30e-9}) == ("zero", -40e-9)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        floating.worst({})
    with pytest.raises(ValueError):
        floating.worst({"zero": -1e-9, "full": math.nan})


def test_settled_current_passes_and_moving_one_fails_both_ways():
    floating.settled(-176.2e-9, -176.1e-9, 0.01)
    with pytest.raises(ValueError):
        floating.settled(-164e-9, -176e-9, 0.01)
    with pytest.raises(ValueError):
        floating.settled(-176e-9, -164e-9, 0.01)


def test_settled_with_nothing_to_compare_fails():
    with pytest.raises(ValueError):
        floating.settled(math.nan, -176e-9, 0.01)
    with pytest.raises(ValueError):
        floating.settled(-1e-9, 0.0, 0.01)


def test_small_current_is_judged_against_the_floor():
    floating.settled(-1.05e-9, -1.0e-9, 0.01, 0.1e-9)
    with pytest.raises(ValueError):
        floating.settled(-1.05e-9, -1.0e-9, 0.01)
    with pytest.raises(ValueError):
        floating.settled(-1.2e-9, -1.0e-9, 0.01, 0.1e-9)
