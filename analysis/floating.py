"""Power-down figures: nodes whose voltage depends on where they started, supply currents and leakers."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def differing(low_start, high_start, tolerance):
    """Nets whose final voltage differs by more than tolerance between a run started near VSSA and one started
    near VDDA. Both runs must report the same nets."""
    if not low_start or set(low_start) != set(high_start):
        raise ValueError("the two runs report different nets, or none")
    return sorted((net for net in low_start if abs(low_start[net] - high_start[net]) > tolerance),
                  key=lambda net: -abs(low_start[net] - high_start[net]))


def largest(currents, count=5):
    """The count largest currents by magnitude, largest first, as (name, current) pairs."""
    return sorted(currents.items(), key=lambda item: -abs(item[1]))[:count]


def measured(text, name):
    """The value of one .meas result in an ngspice log. A batch run prints its measures twice, so repeats must
    agree. A measure that is missing, repeated with another value, failed or not a finite number is an error."""
    found = set(re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text))
    if len(found) != 1:
        raise ValueError(f"measure {name} is printed with {len(found)} values in the log")
    found = list(found)
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise ValueError(f"measure {name} reads '{found[0]}'")
    return float(found[0])


def finals(text, nets):
    """{net: final voltage} from the measures final0, final1 ... in the order of nets."""
    return {net: measured(text, f"final{index}") for index, net in enumerate(nets)}


def device_currents(text, paths):
    """{path: drain current} from the printed last samples of @n.PATH.nMODEL[ids], in the order of paths."""
    values = re.findall(r"(?m)^@n\.\S+\[ids\]\[length\(.*\)\s*-\s*1\]\s*=\s*(\S+)", text)
    if len(values) != len(paths):
        raise ValueError(f"{len(values)} device currents printed for {len(paths)} devices")
    return {path: float(value) for path, value in zip(paths, values)}


def worst(currents):
    """(run, current) of the run whose supply current is largest in magnitude. Supply currents of ngspice are
    negative when the supply delivers, so the sign is kept and the magnitude compared."""
    if not currents:
        raise ValueError("no run reported a current")
    for run, current in currents.items():
        if not math.isfinite(current):
            raise ValueError(f"run {run} reported {current}")
    return max(currents.items(), key=lambda item: abs(item[1]))


def settled(early, late, tolerance, floor=0.0):
    """Fails unless two successive averages of a supply current agree within a relative tolerance, or within an
    absolute floor for currents too small for the relative one, so that a run whose current is still moving never
    gives the figure."""
    if not (math.isfinite(early) and math.isfinite(late)) or late == 0:
        raise ValueError(f"currents {early} and {late} cannot be compared")
    if abs(early - late) > max(tolerance * abs(late), floor):
        raise ValueError(f"the current moved from {early:.4g} to {late:.4g} A: not settled")
