"""Steps that every plot of the datasheet ends with."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def save(figure, axes, output):
    for each in axes:
        each.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
