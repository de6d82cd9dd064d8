"""Figures of the controller's Icarus benches, read from the summary line that each testbench prints last."""

import re

SUMMARIES = {
    "logic": ("conversions", "checks", "failures"),
    "reset": ("samples", "unknown_outputs"),
}


def read_summary(text, bench):
    """The counts of one testbench's summary line, 'BENCH summary: NAME N NAME N ...', which must appear once."""
    names = SUMMARIES[bench]
    prefix = f"{bench} summary:"
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise ValueError(f"the {bench} testbench printed no summary line")
    if len(lines) > 1:
        raise ValueError(f"the {bench} testbench printed {len(lines)} summary lines")
    pattern = re.escape(prefix) + "".join(rf" {name} (\d+)" for name in names)
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise ValueError(f"the {bench} summary line is not '{prefix}" + "".join(f" {name} N" for name in names)
                         + f"': {lines[0]!r}")
    counts = dict(zip(names, (int(value) for value in match.groups())))
    if "watchdog" in text:
        raise ValueError(f"the {bench} testbench stopped on its watchdog")
    return counts


def logic_figures(text):
    counts = read_summary(text, "logic")
    if counts["checks"] == 0 or counts["conversions"] == 0:
        raise ValueError(f"the logic testbench made {counts['checks']} checks in {counts['conversions']} conversions")
    if counts["failures"] > counts["checks"]:
        raise ValueError(f"{counts['failures']} failures in {counts['checks']} checks")
    return counts


def reset_figures(text):
    counts = read_summary(text, "reset")
    if counts["samples"] == 0:
        raise ValueError("the reset testbench took no sample")
    return counts
