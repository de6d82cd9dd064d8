#!/usr/bin/env python3
"""sine bench: a coherent -1 dBFS sine converted on transistors with the adc bench's circuit and controller.
Prints the codes, sndr_db, enob, sfdr_db and thd_db of the transistor codes, and writes them to sine_codes.txt.
Usage: sine.py [CONVERSIONS CYCLES], 32 conversions of 7 cycles by default."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))  # ahead of benches/, whose model bench shares its name with the model package

import adc  # noqa: E402
import model  # noqa: E402
from analysis import endpoint  # noqa: E402

COUNT = 32
CYCLES = 7
LEVEL_DBFS = -1.0
HARMONICS = 5


def tone(vref, count=COUNT, cycles=CYCLES):
    """Mid-scale, amplitude and frequency of the input sine."""
    amplitude = vref / 2 * 10 ** (LEVEL_DBFS / 20)
    return vref / 2, amplitude, cycles / (count * adc.CONVERSION)


def sine_source(vref, count=COUNT, cycles=CYCLES):
    """The input source's value: a continuous sine in place of the adc bench's stepped levels."""
    middle, amplitude, frequency = tone(vref, count, cycles)
    return f"sin({middle:.6f} {amplitude:.6f} {frequency:.6e})"


def figures(codes, cycles):
    """SNDR, ENOB, SFDR and THD (harmonics 2 to HARMONICS) of a coherent record, in dB and bits."""
    return model.spectral_figures(codes, cycles, harmonics=HARMONICS - 1)


def write_codes(path, codes, cycles):
    lines = [f"cycles = {cycles}", *(str(int(code)) for code in codes)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path):
    """(codes, cycles) from a file of a 'cycles = N' line and one code a line; # starts a comment."""
    cycles, codes = None, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"cycles\s*=\s*(\d+)", line)
        if match:
            if cycles is not None:
                raise ValueError(f"{path}:{number}: cycles given twice")
            cycles = int(match.group(1))
        elif re.fullmatch(r"-?\d+", line):
            codes.append(int(line))
        else:
            raise ValueError(f"{path}:{number}: not a code: {line!r}")
    if cycles is None:
        raise ValueError(f"{path}: no 'cycles = N' line")
    if not codes:
        raise ValueError(f"{path}: no codes")
    return np.array(codes, int), cycles


def main(argv):
    if len(argv) not in (0, 2) or not all(word.isdigit() for word in argv):
        print("usage: sine.py [CONVERSIONS CYCLES]", file=sys.stderr)
        return 2
    count, cycles = (int(argv[0]), int(argv[1])) if argv else (COUNT, CYCLES)
    if count < 8 or not 0 < cycles < count / 2 or math.gcd(count, cycles) != 1:
        print(f"error: {cycles} cycles in {count} conversions is not a coherent record", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])

    try:
        _, codes = adc.convert(folder, np.zeros(count), sine_source(vref, count, cycles))
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_codes(folder / "sine_codes.txt", codes, cycles)
    _, amplitude, frequency = tone(vref, count, cycles)
    print(f"input: {frequency / 1e3:.4f} kHz, {amplitude * 1e3:.2f} mV amplitude, {cycles} cycles in {count} conversions",
          file=sys.stderr)
    for index, code in enumerate(codes):
        print(f"code_{index} = {code}")
    try:
        results = figures(codes, cycles)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
