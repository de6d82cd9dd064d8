#!/usr/bin/env python3
"""REF, PD, READY and trk over the wake-up in the wake bench's record, from before PD falls to the first sampling
instant."""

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

from analysis import waves  # noqa: E402

NAMES = ["clk", "pd", "ready", "trk", "ref", "done", *(f"code{i}" for i in range(10)), "vref"]
LOGIC = {"pd": "PD", "ready": "READY", "trk": "trk"}
BAND_MV = 0.44


def instants(record, threshold):
    """PD's fall and the first two sampling instants (falls of trk) after it."""
    pd_fall = waves.crossings(*record["pd"], threshold, rising=False)
    trk_fall = waves.crossings(*record["trk"], threshold, rising=False)
    if pd_fall.size < 1:
        raise ValueError("pd never falls in the record")
    trk_fall = trk_fall[trk_fall > pd_fall[0]]
    if trk_fall.size < 2:
        raise ValueError(f"trk falls {trk_fall.size} times after pd, expected two conversions")
    return pd_fall[0], trk_fall[0], trk_fall[1]


def settled_ref(record, threshold):
    """REF at the second sampling instant after PD falls, the wake bench's final value."""
    return waves.at(*record["ref"], instants(record, threshold)[2])[0]


def draw(record, threshold, output):
    final = settled_ref(record, threshold)
    pd_fall, first_sample, _ = instants(record, threshold)
    begin, end = max(pd_fall - 0.5e-6, record["ref"][0][0]), first_sample + 0.25e-6
    time, ref = record["ref"]
    inside = (time >= begin) & (time <= end)
    time, ref = time[inside], ref[inside]
    figure, (level, error, logic) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6), dpi=90,
                                                 gridspec_kw={"height_ratios": [2, 2, 1.4]})
    level.plot(time * 1e6, ref, linewidth=0.8)
    level.set_ylabel("REF (V)")

    error.plot(time * 1e6, (ref - final) * 1e3, linewidth=0.8)
    for edge in (-BAND_MV, BAND_MV):
        error.axhline(edge, color="grey", linewidth=0.5, linestyle="--")
    error.set_ylim(-4 * BAND_MV, 4 * BAND_MV)
    error.set_ylabel("REF - final (mV)")

    for offset, name in enumerate(reversed(list(LOGIC))):
        logic_time, value = record[name]
        inside = (logic_time >= begin) & (logic_time <= end)
        logic_time, value = logic_time[inside], value[inside]
        logic.plot(logic_time * 1e6, offset * 1.5 + (value > threshold), linewidth=0.8)
        logic.text(-0.02, offset * 1.5 + 0.5, LOGIC[name], transform=logic.get_yaxis_transform(),
                   ha="right", va="center", fontsize=7)
    logic.set_yticks([])
    logic.set_xlabel("time (us)")
    figures.save(figure, (level, error, logic), output)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("waves", help="wake_waves.txt of a wake bench run")
    parser.add_argument("--vddd", type=float, default=1.2, help="logic supply of the run, for its threshold")
    arguments = parser.parse_args(argv)
    try:
        record = waves.read_wrdata(arguments.waves, NAMES)
        draw(record, arguments.vddd / 2, arguments.output)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
