#!/usr/bin/env python3
"""Writes doc/slicer_resolution.png, the slicer's decision time against its input.

    python3 doc/plots/slicer_resolution.py FILE [--out PNG]

FILE is the blocks bench's slicer_resolution.txt: input_mv and the slowest decision in ps of each
slicer and input sign (even+, even-, odd+, odd-), each of which may read unresolved.
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import plot_data  # noqa: E402
from plot_data import PlotError  # noqa: E402

COLUMNS = ("input_mv", "even+", "even-", "odd+", "odd-")


def read_resolution(path):
    title, blocks = plot_data.read_blocks(path, COLUMNS, words=("unresolved",))
    if len(blocks) != 1:
        raise PlotError(f"{path}: {len(blocks)} blocks, one expected")
    data = blocks[0][1]
    if np.isnan(data[:, 0]).any():
        raise PlotError(f"{path}: an input reads unresolved")
    if (data[:, 0] <= 0).any():
        raise PlotError(f"{path}: inputs must be positive")
    decisions = data[:, 1:]
    if np.isnan(decisions).all():
        raise PlotError(f"{path}: no input was resolved")
    return title, data[:, 0], decisions


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file")
    parser.add_argument("--out")
    options = parser.parse_args()
    try:
        title, inputs, decisions = read_resolution(options.file)
        text = plot_data.caption(options.file)
    except (PlotError, OSError) as error:
        print(f"slicer_resolution.py: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    top = np.nanmax(decisions) * 1.1
    for column, name in enumerate(COLUMNS[1:]):
        resolved = ~np.isnan(decisions[:, column])
        line, = axes.semilogx(inputs[resolved], decisions[resolved, column], marker=".", linewidth=0.8,
                              label=name)
        if (~resolved).any():
            axes.semilogx(inputs[~resolved], np.full((~resolved).sum(), top), linestyle="none", marker="x",
                          color=line.get_color())
    axes.text(0.98, 0.95, "x: unresolved", transform=axes.transAxes, ha="right", va="top", fontsize=7)
    axes.set_xlabel("slicer input (mV)")
    axes.set_ylabel("clock edge to decision (ps)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=8)
    figure.text(0.01, 0.01, text, fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    output = plot_data.output_path(options.out, "slicer_resolution.png")
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
