"""Waveforms written by ngspice's wrdata, and the edges and levels read from them."""

import numpy as np


def read_wrdata(path, names):
    """{name: (time, value)} from a wrdata file written with wr_singlescale and wr_vecnames: a header of vector
    names, then a time column and one column a vector. The header must name exactly v(NAME) for each of names."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: not a wrdata table ({error})") from None
    expected = ["time", *(f"v({name})" for name in names)]
    if [word.lower() for word in header] != expected:
        raise ValueError(f"{path}: header {header}, expected {expected}")
    if table.shape[1] != len(expected) or table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {len(expected)} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: holds a value that is not a number")
    return {name: (table[:, 0], table[:, i + 1]) for i, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def at(time, value, when):
    """The value at the given times, by linear interpolation; a time outside the record is an error."""
    when = np.atleast_1d(np.asarray(when, float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise ValueError(f"a sample at {when.min():.4g} to {when.max():.4g} s lies outside the record")
    return np.interp(when, time, value)
