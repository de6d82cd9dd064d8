#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import loopgain  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
margins = {state: loopgain.phase_margin(*loopgain.read_complex(folder / f"loop_{state}.txt")) for state in ("msb", "track")}
for state, (pm, ugf) in margins.items():
    print(f"pm_{state}_deg = {pm:.4f}")
state, (pm, ugf) = loopgain.worst(margins)
print(f"pm_deg = {pm:.4f}")
print(f"ugf_mhz = {ugf / 1e6:.4f}")
