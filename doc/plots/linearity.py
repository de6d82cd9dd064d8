#!/usr/bin/env python3
"""DNL and INL against code from a text file of three columns: code, DNL in LSB, INL in LSB. Lines starting with #
are comments. The model bench writes one such file for each mismatch sample."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import figures  # noqa: E402


def read_linearity(path):
    """(codes, dnl, inl) from a file of code, DNL and INL columns; the codes must rise by one."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            words = line.split()
            if len(words) != 3:
                raise ValueError(f"{path}:{number}: expected code, DNL and INL, got {line!r}")
            try:
                code, dnl, inl = int(words[0]), float(words[1]), float(words[2])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a code and two numbers: {line!r}") from None
            rows.append((code, dnl, inl))
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows, expected two or more codes")
    codes = np.array([row[0] for row in rows], int)
    values = np.array([row[1:] for row in rows], float)
    if not np.all(np.diff(codes) == 1):
        raise ValueError(f"{path}: the codes do not rise by one")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a DNL or INL is not a number")
    return codes, values[:, 0], values[:, 1]


def draw(codes, dnl, inl, title, output):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=90)
    top.plot(codes, dnl, linewidth=0.6)
    bottom.plot(codes, inl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"{title}: DNL {dnl.min():+.2f} to {dnl.max():+.2f} LSB, INL {inl.min():+.2f} to {inl.max():+.2f} LSB",
                  fontsize=8)
    figures.save(figure, (top, bottom), output)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("linearity", help="file of code, DNL and INL columns")
    parser.add_argument("--title", default="linearity")
    arguments = parser.parse_args(argv)
    try:
        draw(*read_linearity(arguments.linearity), arguments.title, arguments.output)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
