"""Code transitions and DNL from conversions of a rising staircase of inputs."""

import numpy as np


def transitions(inputs, codes):
    """{k: input at which the code first reaches k}, the midpoint of the two steps around the change, for every k
    above the lowest code seen. A code that is skipped gets the same transition as the one above it."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, int)
    if inputs.size < 2 or inputs.size != codes.size:
        raise ValueError(f"a sweep needs two or more inputs with a code each, got {inputs.size} and {codes.size}")
    if not np.all(np.diff(inputs) > 0):
        raise ValueError("the inputs must rise")
    if np.any(np.diff(codes) < 0):
        raise ValueError(f"the codes fall as the input rises: {' '.join(map(str, codes))}")
    found = {}
    for index in range(1, codes.size):
        middle = (inputs[index - 1] + inputs[index]) / 2
        for code in range(codes[index - 1] + 1, codes[index] + 1):
            found[code] = middle
    return found


def dnl(found):
    """{k: DNL of code k in LSB} for every code whose lower and upper transitions were both seen."""
    return {code: found[code + 1] - found[code] - 1 for code in sorted(found) if code + 1 in found}
