#!/usr/bin/env python3
"""Output spectrum of a coherent sine record: a file of a 'cycles = N' line and one code a line, as the sine bench
writes it, or the model's record in the same format."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sine  # noqa: E402

FULL_SCALE_POWER = (2**10 / 2) ** 2 / 2
RATE = 250e3


def dbfs(codes, cycles):
    """(frequency in Hz, power in dBFS) of each bin from DC to Nyquist."""
    power = sine.model.power_spectrum(codes, cycles)
    frequency = np.arange(power.size) * RATE / len(codes)
    return frequency, 10 * np.log10(np.maximum(power, 1e-20) / FULL_SCALE_POWER)


def draw(codes, cycles, title, output):
    frequency, level = dbfs(codes, cycles)
    results = sine.figures(codes, cycles)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    floor = min(-120.0, float(np.floor(level[1:].min() / 10) * 10))
    axes.vlines(frequency[1:] / 1e3, floor, level[1:], linewidth=1.5)
    axes.set_ylim(floor, 5)
    axes.set_xlim(-0.02 * RATE / 2e3, 1.02 * RATE / 2e3)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{title}: {len(codes)} codes, {cycles} cycles, SNDR {results['sndr_db']:.1f} dB, "
                   f"SFDR {results['sfdr_db']:.1f} dB", fontsize=8)
    figures.save(figure, (axes,), output)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("codes", help="file of a 'cycles = N' line and one code a line")
    parser.add_argument("--title", default="output spectrum")
    arguments = parser.parse_args(argv)
    try:
        codes, cycles = sine.read_codes(arguments.codes)
        draw(codes, cycles, arguments.title, arguments.output)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
