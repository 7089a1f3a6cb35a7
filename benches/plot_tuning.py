import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_bands(path):
    """band, vctrl and frequency columns of a ring_bands.txt table, with its first comment as the label."""
    lines = Path(path).read_text().splitlines()
    label = lines[0].lstrip("# ") if lines and lines[0].startswith("#") else Path(path).parent.name
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise ValueError(f"{path} does not hold band, vctrl and frequency columns")
    bands = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(bands != np.round(bands)) or np.any((bands < 0) | (bands > 15)) \
            or np.any(data[:, 2] <= 0):
        raise ValueError(f"{path} holds a band outside 0 to 15, a frequency under zero or a value that is not a number")
    return label, data


def main(paths, output, title="Ring tuning, bands 0 to 15, trim 512"):
    if not paths:
        raise ValueError("no ring_bands.txt to plot")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for index, path in enumerate(paths):
        label, data = read_bands(path)
        colour = f"C{index}"
        for band in np.unique(data[:, 0]):
            rows = data[data[:, 0] == band]
            rows = rows[np.argsort(rows[:, 1])]
            axes.plot(rows[:, 1], rows[:, 2] / 1e9, "o-", color=colour, markersize=2, linewidth=0.7,
                      label=label if band == 0 else None)
    axes.axhline(3.9, color="gray", linestyle=":")
    axes.axhline(5.0, color="gray", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="tuning curves of the ring bench's ring_bands.txt tables")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("tables", nargs="+", help="ring_bands.txt of one or more corners")
    parser.add_argument("--title", default="Ring tuning, bands 0 to 15, trim 512")
    options = parser.parse_args()
    main(options.tables, options.output, options.title)
