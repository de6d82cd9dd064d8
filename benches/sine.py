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
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
from analysis import endpoint  # noqa: E402

COUNT = 32
CYCLES = 7
LEVEL_DBFS = -1.0
HARMONICS = 5
STEPPED_DECK = adc.deck


def tone(vref, count=COUNT, cycles=CYCLES):
    """Mid-scale, amplitude and frequency of the input sine."""
    amplitude = vref / 2 * 10 ** (LEVEL_DBFS / 20)
    return vref / 2, amplitude, cycles / (count * adc.CONVERSION)


def sine_deck(vref, vdd, vddd, count=COUNT, cycles=CYCLES):
    """The adc bench's deck for count conversions, with its stepped input replaced by a continuous sine."""
    text = STEPPED_DECK(np.zeros(count), vref, vdd, vddd).replace("* adc bench", "* sine bench", 1)
    middle, amplitude, frequency = tone(vref, count, cycles)
    source = f"vvin vin_source 0 sin({middle:.6f} {amplitude:.6f} {frequency:.6e})"
    text, replaced = re.subn(r"^vvin .*$", source, text, count=1, flags=re.MULTILINE)
    if replaced != 1:
        raise RuntimeError("the adc deck has no vvin line")
    return text


def spectrum(codes, cycles):
    """One-sided power of each bin from 0 to Nyquist, in code units squared, of a record without a window."""
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or codes.size < 8:
        raise ValueError(f"a spectrum needs a record of 8 or more codes, got {codes.size}")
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


def harmonic_bins(cycles, size, count=HARMONICS):
    """Bins of harmonics 2 to count, folded into 0 to Nyquist."""
    bins = []
    for order in range(2, count + 1):
        folded = order * cycles % size
        bins.append(min(folded, size - folded))
    return bins


def figures(codes, cycles):
    """SNDR, ENOB, SFDR and THD of a coherent record, in dB and bits."""
    power = spectrum(codes, cycles)
    signal = power[int(cycles)]
    rest = np.delete(power, [0, int(cycles)])
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("the record holds no signal or no noise; it cannot be a converted sine")
    sndr = 10 * np.log10(signal / rest.sum())
    harmonics = sum(power[index] for index in set(harmonic_bins(int(cycles), len(codes))) if index != 0)
    thd = 10 * np.log10(harmonics / signal) if harmonics > 0 else -np.inf
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": 10 * np.log10(signal / rest.max()),
        "thd_db": thd,
    }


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
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])

    # adc.convert writes its own deck, so the sine's deck is handed in through the module for this one call
    adc.deck = lambda levels, vref_volts, vdd_volts, vddd_volts: sine_deck(vref_volts, vdd_volts, vddd_volts, count, cycles)
    try:
        _, codes = adc.convert(folder, np.zeros(count))
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        adc.deck = STEPPED_DECK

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
