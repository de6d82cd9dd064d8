#!/usr/bin/env python3
"""carries bench: a staircase of inputs in quarter-LSB steps over 2.5 LSB around the input at which the converter
reaches one major carry code, converted on transistors as in the adc bench. Prints each code, the transitions seen
and the DNL of the codes around the carry."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
from analysis import carries  # noqa: E402

STEP = 0.25
REACH = 1.25


def main(argv):
    if len(argv) != 1 or not argv[0].isdigit():
        print("usage: carries.py CODE", file=sys.stderr)
        return 2
    carry = int(argv[0])
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Offset and gain error move the carry's transition away from its ideal input, by up to 6 LSB at 768 at ss.
    # One conversion at the carry code's ideal centre finds the shift, and the staircase is centred on the input
    # at which the converter itself reaches the carry. Inputs are in LSB, code k spanning k to k + 1; the adc
    # bench takes code centres.
    probe = folder / "probe"
    probe.mkdir(exist_ok=True)
    try:
        _, found_code = adc.convert(probe, np.array([carry]))
        shift = int(found_code[0]) - carry
        print(f"probe: code {int(found_code[0])} at the centre of code {carry}, shift {shift} LSB", file=sys.stderr)
        inputs = carry - shift + np.arange(-REACH, REACH + STEP / 2, STEP)
        _, codes = adc.convert(folder, inputs - 0.5)
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for value, code in zip(inputs, codes):
        print(f"code at {value:.2f} LSB: {code}", file=sys.stderr)
    found = carries.transitions(inputs, codes)
    for code, value in found.items():
        print(f"transition_{code}_lsb = {value - code:.4f}")
    widths = carries.dnl(found)
    for code, value in widths.items():
        print(f"dnl_{code}_lsb = {value:.4f}")
    if carry not in found:
        print(f"error: the sweep saw no transition into code {carry}", file=sys.stderr)
        return 1
    print(f"carry_transition_lsb = {found[carry] - carry:.4f}")
    print(f"carry_dnl_lsb = {max((abs(value) for value in widths.values()), default=float('nan')):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
