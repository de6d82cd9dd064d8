"""The model's parameters as read from an adc run: the plates' drawn capacitance, REF, the charge on X against
Y before each strobe, and REF's recovery after a DAC switch."""

import re

import numpy as np

import model

from . import waves

BITS = 10
PLATES = BITS + 1


def echoed(text, name):
    """The one value that a deck echoed as 'NAME VALUE'."""
    found = re.findall(rf"^{name} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} values of {name} in the log, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def plate_capacitances(text):
    """Capacitance of plates b0 to b10 from the 'plate_capacitance BIT FARADS' lines of a log."""
    plates = np.array([echoed(text, f"plate_capacitance {bit}") for bit in range(PLATES)])
    if not np.all(plates > 0):
        raise ValueError(f"a plate capacitance is not positive: {plates}")
    return plates


def trial_plates(code):
    """Plates on REF at each of the ten trials of a conversion that ended in code, MSB trial first."""
    if not 0 <= code < 2**BITS:
        raise ValueError(f"code {code} is out of range")
    rows = np.zeros((BITS, PLATES))
    for trial, bit in enumerate(range(BITS - 1, -1, -1)):
        tried = (code >> bit << bit) | (1 << bit)
        rows[trial, :BITS] = (tried >> np.arange(BITS)) & 1
    return rows


def strobe_times(record, threshold, count):
    """Sampling instants (trk falling) of the last count conversions, and the ten strobes (cmp_clk rising) that
    follow each."""
    sampled = waves.crossings(*record["trk"], threshold, rising=False)
    strobes = waves.crossings(*record["cmp_clk"], threshold)
    if sampled.size < count:
        raise ValueError(f"{sampled.size} sampling instants, expected {count}")
    sampled = sampled[-count:]
    ends = np.append(sampled[1:], np.inf)
    rows = []
    for start, end in zip(sampled, ends):
        inside = strobes[(strobes > start) & (strobes < end)]
        if inside.size != BITS:
            raise ValueError(f"a conversion holds {inside.size} strobes, not {BITS}")
        rows.append(inside)
    return sampled, np.array(rows)


def sampled_state(record, plates, codes, volts, threshold, lead=2e-9):
    """Total capacitance of X, the sampled offset of X against Y at each level, and their common drift, fitted to
    X - Y read lead seconds before every strobe:
        X - Y = (REF * plates on - plates * vin) / C_total + offset of the level + drift * (t - sampling instant)
    Returns those three and the rms residual of the fit."""
    codes, volts = np.asarray(codes, int), np.asarray(volts, float)
    if codes.shape != volts.shape or codes.ndim != 1:
        raise ValueError(f"{codes.size} codes for {volts.size} levels")
    sampled, strobes = strobe_times(record, threshold, codes.size)
    count = codes.size
    rows, differences = [], []
    for level, (code, vin, start, times) in enumerate(zip(codes, volts, sampled, strobes)):
        before = times - lead
        ref = waves.at(*record["ref"], before)
        differences.append(waves.at(*record["x"], before) - waves.at(*record["y"], before))
        charge = ref * (trial_plates(code) @ plates) - plates.sum() * vin
        block = np.zeros((BITS, count + 2))
        block[:, 0] = charge
        block[:, 1 + level] = 1
        block[:, -1] = before - start
        rows.append(block)
    basis, difference = np.vstack(rows), np.concatenate(differences)
    solution, *_ = np.linalg.lstsq(basis, difference, rcond=None)
    if not solution[0] > 0:
        raise ValueError("X does not follow the plates")
    residual = float(np.sqrt(np.mean((basis @ solution - difference) ** 2)))
    return 1 / solution[0], solution[1:-1], solution[-1], residual


def deepest_recovery(time, ref, switches, span, tolerance=0.15):
    """Second-order fit of REF's recovery after the switch that pulls it furthest down, from its extreme over the
    next span seconds, with the final value held at REF at the end of the span. Returns the fit, the index of
    that switch and the time of the extreme."""
    time, ref = np.asarray(time, float), np.asarray(ref, float)
    deepest = None
    for index, switch in enumerate(switches):
        window = (time > switch) & (time < switch + 0.25 * span)
        if not np.any(window):
            raise ValueError(f"no REF sample after the switch at {switch:.4g} s")
        position = np.argmin(ref[window])
        depth = ref[window][position]
        if deepest is None or depth < deepest[0]:
            deepest = (depth, index, time[window][position])
    _, index, extreme = deepest
    end = switches[index] + span
    grid = np.arange(extreme, end, 0.2e-9)
    fit = model.fit_step(grid, waves.at(time, ref, grid), final=waves.at(time, ref, end)[0], tolerance=tolerance)
    return fit, index, extreme


def strobe_threshold(text, count, vdd):
    """Input difference at which the comparator's decision turns, from the 'strobe INDEX INPUT OUT_P OUT_N' lines of
    strobes at rising inputs: the midpoint between the last low and the first high decision. A strobe decides when
    its outputs are apart by half the supply; the decisions must turn once, and a strobe left undecided (an input
    on the threshold itself) may only sit at the turn."""
    rows = re.findall(r"^strobe (\d+) (\S+) (\S+) (\S+)\s*$", text, re.M)
    if [int(row[0]) for row in rows] != list(range(count)):
        raise ValueError(f"strobes {[row[0] for row in rows]} in the log, expected 0 to {count - 1}")
    try:
        inputs, plus, minus = (np.array([float(row[column]) for row in rows]) for column in (1, 2, 3))
    except ValueError:
        raise ValueError("a strobe line holds a value that is not a number") from None
    if not (np.all(np.isfinite(inputs)) and np.all(np.diff(inputs) > 0)):
        raise ValueError("the strobes' inputs do not rise")
    decided = np.abs(plus - minus) >= vdd / 2
    state = np.where(decided, np.where(plus < minus, 2, 0), 1)
    if np.any(np.diff(state) < 0) or not (state[0] == 0 and state[-1] == 2) or np.sum(state == 1) > 1:
        raise ValueError(f"the decisions {state} (0 low, 1 undecided, 2 high) do not turn once from low to high")
    return float((inputs[state == 0][-1] + inputs[state == 2][0]) / 2)


def integration_time(record, starts, vdd):
    """Median time from each strobe's start to the outputs' common mode falling through 3/4 of the supply, where
    the latch takes over from the input pair."""
    time, plus = record["out_p"]
    common = (plus + record["out_n"][1]) / 2
    falls = waves.crossings(time, common, 0.75 * vdd, rising=False)
    delays = []
    for start in starts:
        after = falls[falls > start]
        if not after.size or after[0] > start + np.min(np.diff(starts)):
            raise ValueError(f"the strobe at {start:.4g} s does not reach its latch")
        delays.append(after[0] - start)
    return float(np.median(delays))


def kick(record, strobes, delay, lead=0.5e-9):
    """Mean change of X - Y from lead seconds before each strobe to delay seconds after it: what the comparator's
    own kick through the impedances of X and Y adds to its input by the end of its integration."""
    strobes = np.ravel(strobes)
    def difference(when):
        return waves.at(*record["x"], when) - waves.at(*record["y"], when)
    return float(np.mean(difference(strobes + delay) - difference(strobes - lead)))
