"""Phase margin and unity-gain frequency from loop-gain data."""

import numpy as np


def read_complex(path):
    """Frequency and complex loop gain from a wrdata file of one complex vector: frequency, real, imaginary."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: not a wrdata table ({error})") from None
    if table.shape[1] < 3 or table.shape[0] < 3:
        raise ValueError(f"{path}: {table.shape} is not frequency, real and imaginary columns")
    if not np.all(np.isfinite(table[:, :3])):
        raise ValueError(f"{path}: holds a value that is not a number")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency in Hz) at the first fall of |T| through 1.
    The phase is unwrapped from the lowest frequency, where a negative-feedback loop gain sits near 0 degrees."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size != gain.size or frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise ValueError("loop gain needs three or more points at rising frequencies")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls through 1")
    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    crossing = log_f[0] + (0 - log_m[0]) * (log_f[1] - log_f[0]) / (log_m[1] - log_m[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    at = np.interp(crossing, np.log10(frequency), phase)
    return 180 + at, 10**crossing


def worst(margins):
    """The smallest phase margin of several load states, with its state's name: margins is {state: (pm, ugf)}."""
    if not margins:
        raise ValueError("no load state was measured")
    name = min(margins, key=lambda state: margins[state][0])
    return name, margins[name]
