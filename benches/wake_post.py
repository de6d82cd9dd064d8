#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import wake, waves  # noqa: E402

NAMES = ["clk", "pd", "ready", "trk", "ref", "done", *(f"code{i}" for i in range(10)), "vref"]

record = waves.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "wake_waves.txt", NAMES)
threshold = float(os.environ["SIGNOFF_VDDD"]) / 2
for name, value in {**wake.figures(record, threshold), **wake.pin_figures(record, threshold)}.items():
    print(f"{name} = {value:.6g}")
