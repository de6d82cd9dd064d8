#!/usr/bin/env python3
"""Bode plot of the reference buffer's loop gain from the loop bench's run folders, one a corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from analysis import loopgain  # noqa: E402

STATES = {"msb": ("MSB trial", "-"), "track": ("tracking", "--")}


def phase_degrees(gain):
    """Phase of T unwrapped from the lowest frequency and brought near 0 there, as loopgain.phase_margin reads it."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * np.round(phase[0] / 360)


def load(folders):
    """{corner: {state: (frequency, gain)}} from run folders named after their corners."""
    curves = {}
    for folder in folders:
        folder = Path(folder)
        curves[folder.name] = {state: loopgain.read_complex(folder / f"loop_{state}.txt") for state in STATES}
    if not curves:
        raise ValueError("no run folder given")
    return curves


def draw(curves, output):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=80)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, (corner, states) in zip(colours, curves.items()):
        for state, (frequency, gain) in states.items():
            label, style = STATES[state]
            margin, crossover = loopgain.phase_margin(frequency, gain)
            name = f"{corner}, {label}: {margin:.1f} deg at {crossover / 1e6:.2f} MHz"
            top.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colour, linewidth=1, label=name)
            bottom.semilogx(frequency, phase_degrees(gain), style, color=colour, linewidth=1)
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=6.5, loc="lower left")
    figures.save(figure, (top, bottom), output)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        draw(load(arguments.folders), arguments.output)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
