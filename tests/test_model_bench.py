import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

import model
from analysis import model_inputs

ROOT = Path(__file__).resolve().parent.parent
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


LEVEL_CODES = np.array([32, 169, 306, 443, 580, 717, 854, 991])
LEVELS = (LEVEL_CODES + 0.5) * 0.9 / 1024
RATE = 2e5


def sampling_log(error, lag, total=7.57e-12, reference=0.903, codes=LEVEL_CODES):
    """The sampling deck's lines for a sampled input of level + error - lag * slope at each level, rising first."""
    lines = ["Note: no compatibility mode selected"]
    for level, (volts, code, error_at, lag_at) in enumerate(zip(LEVELS, codes, error, lag)):
        plates_on = PLATES[:10] @ ((code >> np.arange(10)) & 1)
        for sign in (0, 1):
            sampled = volts + error_at - lag_at * RATE * (1 - 2 * sign)
            difference = (reference * plates_on - PLATES.sum() * sampled) / total
            lines.append(f"sampled {2 * level + sign} {difference:.9e} {reference}")
    return "\n".join(lines) + "\n"


BOW = -0.3e-3 * np.sin(np.pi * LEVELS / 0.9) - 2.9e-3
LAG = 44e-9 + 1.6e-9 * LEVELS / 0.9


@pytest.mark.parametrize("total", [7.57e-12, 15.1e-12])
def test_the_sampled_error_and_lag_come_back(total):
    table = model_inputs.sampled_error(sampling_log(BOW, LAG, total), LEVELS, LEVEL_CODES, RATE, PLATES, total)
    assert table.levels == pytest.approx(LEVELS)
    assert table.error == pytest.approx(BOW, abs=1e-8)
    assert table.lag == pytest.approx(LAG, rel=1e-5)


def test_a_lag_that_falls_with_the_input_comes_back_with_its_sign():
    table = model_inputs.sampled_error(sampling_log(BOW, -LAG[::-1]), LEVELS, LEVEL_CODES, RATE, PLATES, 7.57e-12)
    assert table.lag == pytest.approx(-LAG[::-1], rel=1e-5)
    assert table.error == pytest.approx(BOW, abs=1e-8)


GOOD = sampling_log(BOW, LAG)


@pytest.mark.parametrize("log", [
    GOOD.replace("sampled 7 ", "sampled 77 "),
    "\n".join(line for line in GOOD.splitlines() if not line.startswith("sampled 15 ")),
    GOOD + "sampled 15 1e-3 0.903\n",
    GOOD.replace("sampled 3 ", "sampled 3 x"),
    GOOD.replace("0.903\n", "nan\n", 1),
    GOOD.replace("0.903\n", "-0.903\n", 1),
    GOOD.replace("sampled 4 ", "sampled 4 1e-3 ", 1),
    "",
])
def test_a_missing_or_garbled_sampling_log_fails(log):
    with pytest.raises(ValueError):
        model_inputs.sampled_error(log, LEVELS, LEVEL_CODES, RATE, PLATES, 7.57e-12)


def test_levels_without_their_codes_or_rate_fail():
    with pytest.raises(ValueError):
        model_inputs.sampled_error(GOOD, LEVELS, LEVEL_CODES[:7], RATE, PLATES, 7.57e-12)
    with pytest.raises(ValueError):
        model_inputs.sampled_error(GOOD, LEVELS, LEVEL_CODES, 0.0, PLATES, 7.57e-12)


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.syspath_prepend(str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_sampling_deck_passes_each_level_at_the_edge_both_ways(bench):
    text = bench.sampling_deck(LEVELS, LEVEL_CODES, RATE, 1.2)
    lead, hold = bench.SAMPLING_LEAD, bench.SAMPLING_HOLD
    ramps = [[float(word) for word in line.split("= [")[1].rstrip(" ]").split()]
             for line in text.splitlines() if line.startswith("alter @vvin[pwl]")]
    assert len(ramps) == 2 * LEVELS.size
    for index, (start, first, stop, last) in enumerate(ramps):
        level, sign = LEVELS[index // 2], 1 - 2 * (index % 2)
        assert (start, stop) == (0.0, pytest.approx(lead + hold))
        assert first + (last - first) * lead / (lead + hold) == pytest.approx(level, abs=1e-7)
        assert (last - first) / (lead + hold) == pytest.approx(sign * RATE, rel=1e-5)
    trk = re.search(r"^vtrk trk_source 0 pwl\((.*)\)$", text, re.M).group(1).split()
    assert float(trk[2]) == pytest.approx(lead)
    assert re.findall(r'^echo "sampled (\d+) ', text, re.M) == [str(index) for index in range(2 * LEVELS.size)]


def test_the_sampling_deck_waits_at_each_level_code(bench):
    text = bench.sampling_deck(LEVELS, LEVEL_CODES, RATE, 1.2)
    events = text.split("alter @vvin[pwl]")[1:]
    for index, event in enumerate(events):
        drivers = dict(re.findall(r"^alter vd(\d) dc = (\S+)$", event, re.M))
        code = sum(1 << int(bit) for bit, volts in drivers.items() if float(volts) == pytest.approx(1.2))
        assert len(drivers) == 10 and code == LEVEL_CODES[index // 2]
        assert all(float(volts) in (0.0, pytest.approx(1.2)) for volts in drivers.values())


def test_the_strobe_deck_reads_each_level_across_one_strobe(bench):
    differences = (-0.45, 0.05, 0.3)
    text = bench.strobe_deck(differences, 0.6, 7.5e-12, 7.2e-12)
    levels = [float(value) for value in re.findall(r"^vx\d x\d_source 0 (\S+)$", text, re.M)]
    assert levels == pytest.approx([0.15, 0.65, 0.9])
    assert re.findall(r"^cx\d x\d 0 (\S+)$", text, re.M) == ["7.50000e-12"] * 3
    assert re.findall(r"^cy\d y\d 0 (\S+)$", text, re.M) == ["7.20000e-12"] * 3
    clock = re.search(r"^vclk clk_source 0 pulse\(0 \{vddd\} (\S+) \S+ \S+ (\S+) (\S+)\)$", text, re.M)
    rise, high, period = map(float, clock.groups())
    before = {float(value) for value in re.findall(r"^meas tran before\d find \S+ at=(\S+)$", text, re.M)}
    after = {float(value) for value in re.findall(r"^meas tran after\d find \S+ at=(\S+)$", text, re.M)}
    assert len(before) == len(after) == 1
    assert before.pop() < rise and rise + high < after.pop() < rise + period
    assert re.findall(r'^echo "measured change(\d) ', text, re.M) == ["0", "1", "2"]


THRESHOLD_CODES = (0, 512, 511, 1023)
THRESHOLD_VOLTS = (0.003, 0.455, 0.454, 0.905)


def test_threshold_levels_leave_x_at_y_with_the_sampled_error(bench):
    flat = model.SampledError(np.array([0.0, 0.9]), np.full(2, -2.9e-3), np.zeros(2))
    volts = bench.threshold_levels(THRESHOLD_CODES, PLATES, 0.9, flat)
    assert volts == pytest.approx(np.array([0, 512, 511, 1023]) / 1024 * 0.9 + 2.9e-3, abs=1e-9)
    assert bench.threshold_levels(THRESHOLD_CODES, PLATES, 0.9, model.SampledError()) == pytest.approx(
        np.array([0, 512, 511, 1023]) / 1024 * 0.9)


def threshold_states(text):
    """The threshold deck's control lines, one list a state, each from its first alter of the input."""
    control = text.split(".control")[1]
    return [block.splitlines() for block in control.split("alter vvin dc = ")[1:]]


def test_the_threshold_deck_waits_at_each_code_and_echoes_every_strobe(bench):
    text = bench.threshold_deck(THRESHOLD_CODES, THRESHOLD_VOLTS, 7.5e-12, 7.5e-15, VDDD)
    states = threshold_states(text)
    assert [float(state[0]) for state in states] == pytest.approx(THRESHOLD_VOLTS)
    for state, code in zip(states, THRESHOLD_CODES):
        drivers = dict(re.findall(r"^alter vd(\d) dc = (\S+)$", "\n".join(state), re.M))
        assert len(drivers) == 10
        assert sum(1 << int(bit) for bit, volts in drivers.items() if float(volts) == pytest.approx(VDDD)) == code
    echoed = re.findall(r'^echo "strobe (\d+) (\d+) ', text, re.M)
    counts = bench.threshold_strobes(len(THRESHOLD_CODES))
    assert echoed == [(str(state), str(index)) for state, count in enumerate(counts) for index in range(count)]


def test_the_threshold_deck_moves_x_up_after_a_kept_bit_by_halving_steps(bench):
    text = bench.threshold_deck(THRESHOLD_CODES, THRESHOLD_VOLTS, 7.5e-12, 7.5e-15, VDDD)
    scale = (7.5e-12 + 7.5e-15) / 7.5e-15
    for state, lines in enumerate(threshold_states(text)):
        decided = [index for index, line in enumerate(lines) if line.startswith("if v(dec)[last] > ")]
        expected = (bench.THRESHOLD_FIRST_STEP, *bench.THRESHOLD_STEPS) if state == 0 else bench.THRESHOLD_STEPS
        assert len(decided) == len(expected)
        for index, step in zip(decided, expected):
            assert float(lines[index].split("> ")[1]) == pytest.approx(VDDD / 2)
            dropped, kept = lines[index + 1].split(), lines[index + 3].split()
            assert dropped[:5] == ["let", "shift", "=", "shift", "-"] and kept[:5] == ["let", "shift", "=", "shift", "+"]
            assert float(dropped[5]) == float(kept[5]) == pytest.approx(step * scale, rel=1e-5)
        stops = [float(line.split("= ")[1]) for line in lines if line.startswith("stop when time = ")]
        assert len(stops) == len(expected) + 1 and stops == sorted(stops)


def test_the_threshold_deck_reaches_the_circuit_only_through_its_ports(bench):
    text = bench.threshold_deck(THRESHOLD_CODES, THRESHOLD_VOLTS, 7.5e-12, 7.5e-15, VDDD)
    assert "xadc." not in text.lower()
    assert re.search(r"^\.options trtol=1$", text, re.M)


def test_the_sampling_events_start_from_the_tracking_state(bench):
    for text in (bench.sampling_deck(LEVELS, LEVEL_CODES, RATE, VDDD),
                 bench.threshold_deck(THRESHOLD_CODES, THRESHOLD_VOLTS, 7.5e-12, 7.5e-15, VDDD)):
        guesses = dict(re.findall(r"v\((\w+)\)=(\{[^}]*\})", re.search(r"^\.nodeset .*$", text, re.M).group(0)))
        assert guesses == {"ref": "{vref}", "vx": "{2 * vref / 3}", "x": "{2 * vref / 3}", "y": "{2 * vref / 3}"}


OPERATING_POINT = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
No. of Data Rows : 1
vdda = 1.080000e+00
vin = -5.14323e-02
vin_source = -5.14355e-02
xadc.b9 = -5.14323e-02
d5 = 1.080000e+00
xbuf_d5.net1 = 3.1e-09
x = 5.967978e-01
ref = 8.923384e-01
xadc.xsampler.delay1 = 1.079e+00
vvin#branch = 6.4e-10
n.xadc.xcomparator.xm1.nsg13_lv_nmos#gp = 0.599723
"""


def test_the_operating_point_is_read_without_branch_currents():
    voltages = model_inputs.operating_point(OPERATING_POINT)
    assert voltages["x"] == 0.5967978 and voltages["vin"] == -0.0514323
    assert voltages["xadc.xsampler.delay1"] == 1.079
    assert "vvin#branch" not in voltages and len(voltages) == 9


@pytest.mark.parametrize("log", [
    "",
    "Transient solution failed -\n",
    OPERATING_POINT.replace("5.967978e-01", "nan"),
    OPERATING_POINT.replace("5.967978e-01", "-nan"),
    OPERATING_POINT.replace("5.967978e-01", "0.59.7"),
    OPERATING_POINT + "x = 5.9e-01\n",
])
def test_a_missing_or_garbled_operating_point_fails(log):
    with pytest.raises(ValueError):
        model_inputs.operating_point(log)


def test_the_guesses_hold_the_tracking_state_but_what_each_event_sets(bench, monkeypatch, tmp_path):
    sent = []
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: sent.append(text) or OPERATING_POINT)
    deck = bench.sampling_deck(LEVELS, LEVEL_CODES, RATE, VDDD)
    guesses = bench.tracking_guesses(tmp_path, "model_sampling_op", deck)
    assert sent[0].startswith(deck[:deck.index(".control")])
    assert re.search(r"^op$", sent[0], re.M) and "tran" not in sent[0] and "alter" not in sent[0]
    values = dict(re.findall(r"v\(([\w.#]+)\)=(\S+)", " ".join(guesses)))
    assert values == {"x": "0.596798", "ref": "0.892338", "xadc.xsampler.delay1": "1.079"}
    text = bench.sampling_deck(LEVELS, LEVEL_CODES, RATE, VDDD, guesses)
    assert "v(x)=0.596798" in text and "{2 * vref / 3}" not in text


def test_an_operating_point_with_nothing_to_guess_fails(bench, monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: "vin = 0.1\nxadc.b3 = 0.1\nd0 = 0\n")
    with pytest.raises(ValueError):
        bench.tracking_guesses(tmp_path, "model_sampling_op", bench.sampling_deck(LEVELS, LEVEL_CODES, RATE, VDDD))


def test_the_threshold_deck_guesses_only_the_dac_and_the_four_nodes(bench, monkeypatch, tmp_path):
    log = OPERATING_POINT + "xadc.xdac.ngate3 = 1.2\nxadc.xsampler.trk_b = 0\nvx = 0.6\n"
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: log)
    deck = bench.threshold_deck(THRESHOLD_CODES, THRESHOLD_VOLTS, 7.5e-12, 7.5e-15, VDDD)
    guesses = bench.tracking_guesses(tmp_path, "model_threshold_op", deck, bench.DAC_NODES)
    values = dict(re.findall(r"v\(([\w.#]+)\)=(\S+)", " ".join(guesses)))
    assert values == {"x": "0.596798", "ref": "0.892338", "xadc.xdac.ngate3": "1.2", "vx": "0.6"}
    assert "xadc.xdac.ngate3" in bench.threshold_deck(THRESHOLD_CODES, THRESHOLD_VOLTS, 7.5e-12, 7.5e-15, VDDD, guesses)


def test_the_offset_sweep_runs_on_the_comparator_alone(bench):
    offset = bench.offset_deck(0.9)
    assert re.search(r"^dc vcmp_inp 0\.595000 0\.605000 0\.25e-3$", offset, re.M)
    assert re.search(r'^echo "measured offset \$&offset"$', offset, re.M)
    instances = [line.split()[-1] for line in offset.splitlines() if line.startswith("x")]
    assert instances == ["comparator"]
    blocks = bench.blocks_deck(0.9)
    assert "dc vcmp_inp" not in blocks and "measured offset" not in blocks
    assert "xcmp cmp_vdda 0 low high cmp_inp cmp_inn cmp_dec comparator" in blocks
