"""The behavioural model's parameters from block simulations: the lines a deck echoes, the charge on X against
Y before each strobe of a short conversion, REF's recovery, and the input's tracking."""

import re

import numpy as np

import model

from . import waves
from .agreement import trial_plates

PERIOD = 250e-9
TRIALS = 10
# the kit's cap_cmim draws each instance's area factor with a sigma of 1% over the square root of its area in um2
UNIT_SIDE_UM = 2.23
UNIT_SIGMA = 0.01 / UNIT_SIDE_UM


def measured(log, names):
    """{name: value} of the deck's 'measured NAME VALUE' lines; every name must be there, once, as a number."""
    found = {}
    for match in re.finditer(r"^measured (\w+) (\S+)\s*$", log, re.M):
        found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        if len(found.get(name, [])) != 1:
            raise ValueError(f"the deck printed {len(found.get(name, []))} values of {name}, expected one")
        try:
            values[name] = float(found[name][0])
        except ValueError:
            raise ValueError(f"{name} = {found[name][0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"{name} is not finite")
    return values


def operating_point(log):
    """{node: volts} of the 'NODE = VALUE' lines that ngspice's 'print all' writes after an operating point, without
    its branch currents and the compiled devices' internal nodes (both named with '#'); at least one node, each once
    and finite."""
    voltages = {}
    for match in re.finditer(r"^(\S+) = (\S+)\s*$", log, re.M):
        name, value = match.groups()
        if "#" in name:
            continue
        if name in voltages:
            raise ValueError(f"the operating point gives {name} twice")
        try:
            voltages[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is not a number") from None
        if not np.isfinite(voltages[name]):
            raise ValueError(f"{name} = {value} is not finite")
    if not voltages:
        raise ValueError("the log holds no operating point")
    return voltages


def tracking_memory(record, sampled_at, step_at=2e-9):
    """Share of an input step left on the plates at the sampling instant, from the exponential that the input
    node's lag behind its source follows; three points take out a static lag."""
    times = step_at + np.array([150e-9, 300e-9, 450e-9])
    lag = waves.at(*record["vin_source"], times) - waves.at(*record["vin"], times)
    ratio = (lag[0] - lag[1]) / (lag[1] - lag[2])
    if not ratio > 1:
        raise ValueError(f"the input's lag {lag} does not decay")
    tau = 150e-9 / np.log(ratio)
    return float(np.exp(-(sampled_at - step_at) / tau)), float(tau)


def step_parameters(record, plates, code, vddd):
    """From one conversion that ends in code: the total capacitance of X, the sampling offset and drift of X
    against Y, from X - Y before each strobe, and REF's second-order fit after the second switch, with the load
    that its droop implies."""
    sampled_at = waves.crossings(*record["trk"], vddd / 2, rising=False)
    strobes = waves.crossings(*record["cmp_clk"], vddd / 2)
    if sampled_at.size != 1 or strobes.size != TRIALS:
        raise ValueError(f"{sampled_at.size} sampling edges and {strobes.size} strobes, expected 1 and {TRIALS}")
    sampled_at = sampled_at[0]
    before = strobes - 2e-9
    difference = waves.at(*record["x"], before) - waves.at(*record["y"], before)
    ref = waves.at(*record["ref"], before)
    vin = waves.at(*record["vin"], sampled_at)[0]

    # X - Y = (REF * plates on - plates * vin) / C_total + offset + drift * t
    charge = ref * (trial_plates(code) @ plates) - plates.sum() * vin
    basis = np.column_stack([charge, np.ones(TRIALS), before - sampled_at])
    (inverse, offset, drift), *_ = np.linalg.lstsq(basis, difference, rcond=None)
    if not inverse > 0:
        raise ValueError("X does not follow the plates")
    total = 1 / inverse

    # second switch: fit from REF's extreme to just before the next switch
    switch = sampled_at + PERIOD
    time, value = record["ref"]
    window = (time > switch) & (time < switch + 60e-9)
    extreme = time[window][np.argmin(value[window])]
    settled = waves.at(time, value, switch + PERIOD - 5e-9)[0]
    grid = np.arange(extreme, switch + PERIOD - 5e-9, 0.2e-9)
    fit = model.fit_step(grid, waves.at(time, value, grid), final=settled, tolerance=0.1)

    state = model.Parameters(plate_capacitance=plates, parasitic_capacitance=total - plates.sum(), reference=settled)
    delivered = model.delivered_charges(vin, code, state)[1]
    memory, tau = tracking_memory(record, sampled_at)
    return {
        "total": float(total), "sampling_offset": float(offset), "leakage": float(drift), "fit": fit,
        "load": float(delivered / fit["amplitude"]), "decision_delay": float(strobes[1] - extreme),
        "memory": memory, "tau": tau,
    }


def sampled_error(log, volts, codes, rate, plates, total):
    """The sampled input's error and lag at each level, from the 'sampled INDEX X-Y REF' lines of the sampling deck:
    two events a level, the input rising at rate and then falling at rate through the level as X and Y open, and X - Y
    read with the DAC at the level's code. X - Y = (REF * plates on - plates * sampled) / total gives the sampled
    input, and sampled = level + error - lag * slope gives error and lag from the two events."""
    volts, codes = np.asarray(volts, float), np.asarray(codes, int)
    if volts.ndim != 1 or volts.shape != codes.shape:
        raise ValueError(f"{volts.size} levels for {codes.size} codes")
    if not rate > 0:
        raise ValueError(f"the input's rate must be positive, got {rate}")
    rows = re.findall(r"^sampled (\d+) (\S+) (\S+)\s*$", log, re.M)
    if [int(row[0]) for row in rows] != list(range(2 * volts.size)):
        raise ValueError(f"sampling events {[row[0] for row in rows]} in the log, expected 0 to {2 * volts.size - 1}")
    try:
        difference, ref = (np.array([float(row[column]) for row in rows]).reshape(volts.size, 2) for column in (1, 2))
    except ValueError:
        raise ValueError("a sampling event holds a value that is not a number") from None
    if not (np.all(np.isfinite(difference)) and np.all(ref > 0)):
        raise ValueError("a sampling event's X - Y is not a number or its REF is not positive")

    plates_on = ((codes[:, None] >> np.arange(10)) & 1) @ plates[:10]
    sampled = (ref * plates_on[:, None] - difference * total) / plates.sum()
    rising, falling = (sampled - volts[:, None]).T
    return model.SampledError(levels=volts, error=(rising + falling) / 2, lag=(falling - rising) / (2 * rate))


def strobed_threshold(log, counts, vddd, tolerance):
    """The comparator's threshold in each DAC state of the threshold deck, from its 'strobe STATE INDEX X-Y DEC'
    lines: X - Y before each strobe and dec at the end of it. dec low keeps the trial bit, so the threshold lies
    between the highest X - Y that kept it and the lowest that dropped it. Drift of X - Y between strobes may put
    those two out of order by up to tolerance, and the midpoint is then taken as well. Returns the thresholds and
    the width of each bracket, negative where the two crossed."""
    rows = re.findall(r"^strobe (\d+) (\d+) (\S+) (\S+)\s*$", log, re.M)
    expected = [(state, index) for state, count in enumerate(counts) for index in range(count)]
    if [(int(row[0]), int(row[1])) for row in rows] != expected:
        raise ValueError(f"{len(rows)} strobe lines in the log, expected {len(expected)} in the order of the deck")
    try:
        difference, dec = (np.array([float(row[column]) for row in rows]) for column in (2, 3))
    except ValueError:
        raise ValueError("a strobe line holds a value that is not a number") from None
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(dec))):
        raise ValueError("a strobe line holds a value that is not finite")
    if np.any(np.abs(dec - vddd / 2) < vddd / 4):
        raise ValueError(f"dec sat between the rails at the end of a strobe: {dec}")

    thresholds, widths = [], []
    states = np.array([state for state, _ in expected])
    for state in range(len(counts)):
        inside = states == state
        kept = difference[inside & (dec < vddd / 2)]
        dropped = difference[inside & (dec > vddd / 2)]
        if not (kept.size and dropped.size):
            raise ValueError(f"the strobes of state {state} all went one way ({kept.size} kept, {dropped.size} dropped)")
        if kept.max() - dropped.min() > tolerance:
            raise ValueError(f"state {state} kept a bit at {kept.max():.4g} V and dropped one at {dropped.min():.4g} V")
        thresholds.append((kept.max() + dropped.min()) / 2)
        widths.append(dropped.min() - kept.max())
    return np.array(thresholds), np.array(widths)


def threshold_rise(codes, thresholds, plates):
    """The comparator's offset (its threshold with no plate on REF) and the rise of its threshold with the share of
    the array on REF, from the thresholds measured at the DAC states of codes."""
    codes, thresholds = np.asarray(codes, int), np.asarray(thresholds, float)
    if codes.ndim != 1 or codes.shape != thresholds.shape:
        raise ValueError(f"{thresholds.size} thresholds for {codes.size} codes")
    if not np.any(codes == 0):
        raise ValueError(f"the codes {codes} hold no state with every plate off REF")
    # rounding can put every bit's share a few parts in 1e16 above 1 where the termination plate reads near zero
    shares = np.clip(((codes[:, None] >> np.arange(10)) & 1) @ plates[:10] / plates.sum(), 0.0, 1.0)
    order = np.argsort(shares)
    offset = float(thresholds[codes == 0][0])
    return offset, model.ThresholdRise(shares[order], thresholds[order] - offset)


def mismatch(plates, seed):
    """The plates with a draw of the kit's unit mismatch, each unit drawn on its own."""
    rng = np.random.default_rng(seed)
    units = np.array([*(2**bit for bit in range(10)), 1])
    return plates * (1 + UNIT_SIGMA * rng.standard_normal(11) / np.sqrt(units))
