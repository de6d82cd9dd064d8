"""Spectral figures of a coherently sampled sine."""

import math

import numpy as np


def coherent_sine(samples, cycles, amplitude, centre):
    """samples points of a sine with exactly cycles periods in the record; cycles and samples share no factor,
    so every sample falls on a different phase."""
    if math.gcd(int(cycles), int(samples)) != 1 or not 0 < cycles < samples / 2:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record")
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return centre + amplitude * np.sin(phase)


def coherent_slope(samples, cycles, amplitude, rate):
    """Rate of change in V/s of coherent_sine's samples, taken at rate samples a second."""
    if math.gcd(int(cycles), int(samples)) != 1 or not 0 < cycles < samples / 2:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record")
    if not rate > 0:
        raise ValueError(f"the sample rate must be positive, got {rate}")
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return amplitude * 2 * np.pi * cycles / samples * rate * np.cos(phase)


def power_spectrum(codes, cycles):
    """One-sided power of each bin from 0 to Nyquist, in code units squared, of a coherent record without a
    window."""
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or codes.size < 8:
        raise ValueError(f"a spectrum needs one record of 8 or more codes, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a code is not a number")
    if int(cycles) != cycles or not 0 < cycles < codes.size / 2:
        raise ValueError(f"{cycles} cycles do not fit a record of {codes.size} codes")
    if math.gcd(int(cycles), codes.size) != 1:
        raise ValueError(f"{cycles} cycles in {codes.size} codes is not coherent: they share a factor")
    power = np.abs(np.fft.rfft(codes)) ** 2 / codes.size**2
    power[1:] *= 2
    if codes.size % 2 == 0:
        power[-1] /= 2
    return power


def harmonic_bins(cycles, size, highest):
    """Bins of harmonics 2 to highest, folded into 0 to Nyquist."""
    bins = []
    for order in range(2, highest + 1):
        folded = order * cycles % size
        bins.append(min(folded, size - folded))
    return bins


def spectral_figures(codes, cycles, harmonics=9):
    """SNDR, ENOB, SFDR and THD in dB (THD negative, relative to the fundamental) of a record with cycles
    periods of a sine, without a window, THD over the given number of harmonics from the second. DC is left
    out."""
    power = power_spectrum(codes, cycles)
    cycles = int(cycles)
    signal = power[cycles]
    rest = np.delete(power, [0, cycles])
    if not signal > 0 or not rest.sum() > 0:
        raise ValueError("the record holds no signal or no noise; it cannot be a converted sine")
    orders = set(harmonic_bins(cycles, np.asarray(codes).size, harmonics + 1)) - {0, cycles}
    distortion = sum(power[index] for index in orders)
    sndr = 10 * np.log10(signal / rest.sum())
    return {
        "sndr_db": float(sndr),
        "enob": float((sndr - 1.76) / 6.02),
        "sfdr_db": float(10 * np.log10(signal / rest.max())),
        "thd_db": float(10 * np.log10(distortion / signal)) if distortion > 0 else float("-inf"),
    }


def dnl(codes, bits=10):
    """Differential nonlinearity in LSB of each code from a histogram of a uniform ramp that overdrives both
    ends; the end codes, which collect the overdrive, are left at 0."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 4 * 2**bits:
        raise ValueError(f"a ramp needs four or more samples a code, got {codes.size}")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("the codes of a ramp must be integers")
    if codes.min() < 0 or codes.max() >= 2**bits:
        raise ValueError(f"a code lies outside 0 to {2**bits - 1}")
    counts = np.bincount(codes, minlength=2**bits).astype(float)
    inner = counts[1:-1]
    if not inner.sum() > 0:
        raise ValueError("the ramp reaches no inner code")
    # an end code that holds less than a code's share was never overdriven, and the last inner codes may be cut
    if counts[0] < inner.mean() or counts[-1] < inner.mean():
        raise ValueError("the ramp does not overdrive both end codes")
    result = np.zeros(2**bits)
    result[1:-1] = inner / inner.mean() - 1
    return result


def inl(dnl_lsb):
    """Integral nonlinearity in LSB of each code: the running sum of the DNL up to the code before it, so that the
    first and last inner codes sit on the line through the ends of the histogram."""
    dnl_lsb = np.asarray(dnl_lsb, float)
    if dnl_lsb.ndim != 1 or dnl_lsb.size < 3 or not np.all(np.isfinite(dnl_lsb)):
        raise ValueError("a DNL of three or more finite values is needed")
    result = np.zeros_like(dnl_lsb)
    result[1:] = np.cumsum(dnl_lsb[:-1])
    return result
