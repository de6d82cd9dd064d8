import numpy as np
import pytest

import model
from analysis import model_inputs

PERIOD = model_inputs.PERIOD
VDDD = 1.2
PLATES = model.binary_plates()


def test_echoed_measurements_are_read():
    log = "Note: x\nmeasured held 8.1e-12\nmeasured offset -2.5e-05\n"
    assert model_inputs.measured(log, ["held", "offset"]) == {"held": 8.1e-12, "offset": -2.5e-05}


@pytest.mark.parametrize("log", [
    "measured held 8.1e-12\n",
    "measured held 8.1e-12\nmeasured offset \n",
    "measured held 8.1e-12\nmeasured offset 1e-3\nmeasured offset 2e-3\n",
    "measured held 8.1e-12\nmeasured offset abc\n",
    "measured held 8.1e-12\nmeasured offset nan\n",
])
def test_missing_or_garbled_measurements_fail(log):
    with pytest.raises(ValueError):
        model_inputs.measured(log, ["held", "offset"])


def tracking(tau, lag=0.0, step=0.45):
    time = np.arange(0, 1e-6, 0.5e-9)
    source = np.where(time > 2e-9, step, 0.0)
    vin = np.where(time > 2e-9, step * (1 - np.exp(-(time - 2e-9) / tau)) - lag, 0.0)
    return {"vin_source": (time, source), "vin": (time, vin)}


@pytest.mark.parametrize("tau", [40e-9, 80e-9])
@pytest.mark.parametrize("lag", [0.0, 1e-3])
def test_tracking_memory_from_the_input_lag(tau, lag):
    memory, found = model_inputs.tracking_memory(tracking(tau, lag), 752e-9)
    assert found == pytest.approx(tau, rel=1e-3)
    assert memory == pytest.approx(np.exp(-750e-9 / tau), rel=1e-2)


def test_tracking_that_does_not_decay_fails():
    record = tracking(50e-9)
    time, _ = record["vin"]
    record["vin"] = (time, np.sin(2 * np.pi * time / 300e-9))
    with pytest.raises(ValueError):
        model_inputs.tracking_memory(record, 752e-9)


CODE = 437
VIN = (CODE + 0.5) * 0.9 / 1024


def short_conversion(total=8.35e-12, offset=1.0e-3, drift=50.0, vin=VIN, q=0.8, w0=2 * np.pi * 25e6,
                     reference=0.8976, delay=4e-9):
    """The step deck's waveforms written from the charge equation: the ten trials of a conversion that ends in
    CODE, REF drooping after every switch by the charge it delivers into 30 pF."""
    time = np.arange(0, 3.4e-6, 0.1e-9)
    sampled_at = 750e-9
    trk = np.where(time < sampled_at, VDDD, 0.0)
    strobe = np.zeros(time.size)
    ref = np.full(time.size, reference)
    x = np.full(time.size, 0.6)
    parameters = model.Parameters(plate_capacitance=PLATES, parasitic_capacitance=total - PLATES.sum(),
                                  reference=reference)
    charges = model.delivered_charges(vin, CODE, parameters)
    rows = model_inputs.trial_plates(CODE)
    for trial in range(model_inputs.TRIALS):
        switch = sampled_at + trial * PERIOD
        after = time >= switch + delay
        ref[after] -= charges[trial] / 30e-12 * model.step_error(time[after] - switch - delay, q, w0)
        cycle = (time >= switch) & (time < switch + PERIOD)
        strobe[cycle & (time >= switch + PERIOD / 2)] = VDDD
        x[cycle] = 0.6 + (ref[cycle] * (rows[trial] @ PLATES) - PLATES.sum() * vin) / total + offset + drift * (
            time[cycle] - sampled_at)
    source = np.where(time > 2e-9, vin, 0.0)
    follow = np.where(time > 2e-9, vin * (1 - np.exp(-(time - 2e-9) / 60e-9)), 0.0)
    return {"ref": (time, ref), "x": (time, x), "y": (time, np.full(time.size, 0.6)), "vin": (time, follow),
            "vin_source": (time, source), "cmp_clk": (time, strobe), "trk": (time, trk)}


@pytest.mark.parametrize("total, offset, drift", [(8.35e-12, 1.0e-3, 50.0), (16.7e-12, -1.0e-3, -50.0)])
def test_the_short_conversion_gives_back_its_parameters(total, offset, drift):
    found = model_inputs.step_parameters(short_conversion(total, offset, drift), PLATES, CODE, VDDD)
    assert found["total"] == pytest.approx(total, rel=1e-3)
    assert found["sampling_offset"] == pytest.approx(offset, abs=5e-6)
    assert found["leakage"] == pytest.approx(drift, rel=0.05)
    assert found["fit"]["q"] == pytest.approx(0.8, rel=0.03)
    assert found["fit"]["w0"] == pytest.approx(2 * np.pi * 25e6, rel=0.03)
    assert found["load"] == pytest.approx(30e-12, rel=0.03)
    assert found["decision_delay"] == pytest.approx(PERIOD / 2 - 4e-9, abs=0.3e-9)
    assert found["tau"] == pytest.approx(60e-9, rel=1e-2)


def test_a_short_conversion_with_a_strobe_missing_fails():
    record = short_conversion()
    time, strobe = record["cmp_clk"]
    record["cmp_clk"] = (time, np.where(time > 2.9e-6, 0.0, strobe))
    with pytest.raises(ValueError):
        model_inputs.step_parameters(record, PLATES, CODE, VDDD)


def test_mismatch_draws_repeat_and_scale_with_the_unit_count():
    first, again = model_inputs.mismatch(PLATES, 1), model_inputs.mismatch(PLATES, 1)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, model_inputs.mismatch(PLATES, 2))
    spread = np.std([model_inputs.mismatch(PLATES, seed) / PLATES - 1 for seed in range(400)], axis=0)
    assert spread[0] == pytest.approx(model_inputs.UNIT_SIGMA, rel=0.15)
    assert spread[9] == pytest.approx(model_inputs.UNIT_SIGMA / np.sqrt(512), rel=0.15)
