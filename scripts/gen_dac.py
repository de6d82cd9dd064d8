#!/usr/bin/env python3
"""Type out the unit capacitor array of circuits/dac.spice.

Only the lines between the two marker comments are rewritten, so the
hand-written drivers around them are kept and the script can be re-run.
"""

import argparse
import pathlib
import sys

BEGIN = "* begin of unit array written by scripts/gen_dac.py"
END = "* end of unit array written by scripts/gen_dac.py"
BITS = 10
UNIT_SIDE = "2.23u"


def unit_array():
    lines = []
    for bit in reversed(range(BITS)):
        units = 2**bit
        lines.append(f"* b{bit}, {units} units")
        for index in range(units):
            lines.append(f"XC{bit}_{index} x b{bit} cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}")
    lines.append("* b10, termination unit")
    lines.append(f"XC10_0 x b10 cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}")
    return lines


def rewrite(text):
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise ValueError("expected exactly one pair of unit array markers")
    first = lines.index(BEGIN)
    last = lines.index(END)
    if last < first:
        raise ValueError("unit array markers are out of order")
    return "\n".join(lines[: first + 1] + unit_array() + lines[last:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    root = pathlib.Path(__file__).resolve().parent.parent
    parser.add_argument("netlist", nargs="?", default=root / "circuits" / "dac.spice", type=pathlib.Path)
    args = parser.parse_args()
    try:
        text = args.netlist.read_text()
        args.netlist.write_text(rewrite(text))
    except (OSError, ValueError) as error:
        print(f"gen_dac: {args.netlist}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
