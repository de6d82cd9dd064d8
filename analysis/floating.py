"""Nodes whose power-down voltage depends on where they started."""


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
