"""Endpoint-fitted code error, offset, output codes and reference error of the DC-level conversions."""

import numpy as np

from . import waves

BITS = 10
FULL_SCALE = 2**BITS


def level_codes(count=8, first=32, step=137):
    """Code centres of the DC levels: 32 + 137 k."""
    return first + step * np.arange(count)


def drawn_levels(seed, count=8, lowest=20, highest=1003):
    """count distinct code centres drawn evenly from lowest to highest, both included, with a fixed seed, rising."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"seed {seed!r} is not a whole number of zero or more")
    if not 0 < count <= highest - lowest + 1:
        raise ValueError(f"{count} distinct levels do not fit between codes {lowest} and {highest}")
    draw = np.random.default_rng(int(seed)).choice(np.arange(lowest, highest + 1), size=count, replace=False)
    return np.sort(draw)


def levels_from_arguments(arguments):
    """The levels a command line asks for: none gives level_codes(), --level-seed N the drawn_levels of seed N."""
    arguments = list(arguments)
    if not arguments:
        return level_codes()
    if len(arguments) == 2 and arguments[0] == "--level-seed" and arguments[1].isascii() and arguments[1].isdigit():
        return drawn_levels(int(arguments[1]))
    raise ValueError(f"not a level argument: {' '.join(arguments)!r}; give nothing or --level-seed N")


def level_volts(codes, vref):
    """Input at the centre of each code: code c spans c to c + 1 LSB."""
    return (np.asarray(codes, float) + 0.5) * vref / FULL_SCALE


def _endpoint_slope(volts, codes):
    volts, codes = np.asarray(volts, float), np.asarray(codes, float)
    if volts.size < 3 or volts.size != codes.size:
        raise ValueError(f"an endpoint fit needs three or more levels with a code each, got {volts.size} and {codes.size}")
    if not np.all(np.diff(volts) > 0):
        raise ValueError("the levels must rise")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(codes))):
        raise ValueError("a level or a code is not a number")
    return volts, codes, (codes[-1] - codes[0]) / (volts[-1] - volts[0])


def endpoint_fit(volts, codes, vref):
    """Code error in LSB of each level against the line through the first and last levels, and the offset in LSB,
    the line's code at 0 V against the ideal -0.5 LSB (a code's transition lies half an LSB below its centre)."""
    volts, codes, slope = _endpoint_slope(volts, codes)
    line = codes[0] + slope * (volts - volts[0])
    offset = codes[0] - slope * volts[0] + 0.5
    return codes - line, offset


def gain_error_pct(volts, codes, vref):
    """Gain error of the endpoint line in percent of full scale: its slope against the ideal FULL_SCALE / vref.
    Positive when the codes grow faster than the input."""
    if not vref > 0:
        raise ValueError(f"reference {vref} V is not positive")
    _, _, slope = _endpoint_slope(volts, codes)
    return (slope * vref / FULL_SCALE - 1) * 100


def decode(bits):
    """Unsigned integer from a sequence of bits, least significant first."""
    return int(sum(int(bit) << i for i, bit in enumerate(bits)))


def sampled_codes(record, threshold, delay):
    """Output codes read `delay` seconds after each rising edge of done, from code0..code9."""
    time, done = record["done"]
    edges = waves.crossings(time, done, threshold)
    codes = []
    for edge in edges:
        bits = [waves.at(*record[f"code{i}"], edge + delay)[0] > threshold for i in range(BITS)]
        codes.append(decode(bits))
    return np.array(codes, int), edges


def reference_error(record, threshold, settle_times):
    """Largest |ref - settled ref| at the comparator's decisions (rising edges of cmp_clk), in volts.
    settle_times holds, for each conversion, a time at which ref has settled; a decision belongs to the last
    settle time after it, and every conversion must hold ten decisions."""
    time, strobe = record["cmp_clk"]
    decisions = waves.crossings(time, strobe, threshold)
    settle_times = np.asarray(settle_times, float)
    worst = 0.0
    for index, settled_at in enumerate(settle_times):
        begin = settle_times[index - 1] if index else -np.inf
        inside = decisions[(decisions > begin) & (decisions < settled_at)]
        if inside.size != BITS:
            raise ValueError(f"conversion {index} holds {inside.size} decisions, not {BITS}")
        settled = waves.at(*record["ref"], settled_at)[0]
        worst = max(worst, float(np.max(np.abs(waves.at(*record["ref"], inside) - settled))))
    return worst
