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


def _bin(harmonic, cycles, samples):
    folded = (harmonic * cycles) % samples
    return min(folded, samples - folded)


def spectral_figures(codes, cycles, harmonics=9):
    """SNDR, ENOB, SFDR and THD in dB (THD negative, relative to the fundamental) of a record with cycles
    periods of a sine, without a window. DC is left out."""
    codes = np.asarray(codes, float)
    samples = codes.size
    if codes.ndim != 1 or samples < 64:
        raise ValueError(f"a spectrum needs 64 or more codes in one record, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a code is not a number")
    if math.gcd(int(cycles), samples) != 1 or not 0 < cycles < samples / 2:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record")

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    fundamental = power[cycles]
    if not fundamental > 0:
        raise ValueError("the record holds no fundamental")
    rest = power.copy()
    rest[cycles] = 0.0
    harmonic_bins = {_bin(order, cycles, samples) for order in range(2, harmonics + 2)} - {0, cycles}
    distortion = sum(power[index] for index in harmonic_bins)
    sndr = 10 * np.log10(fundamental / rest.sum())
    return {
        "sndr_db": float(sndr),
        "enob": float((sndr - 1.76) / 6.02),
        "sfdr_db": float(10 * np.log10(fundamental / rest.max())),
        "thd_db": float(10 * np.log10(max(distortion, 1e-300) / fundamental)),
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
