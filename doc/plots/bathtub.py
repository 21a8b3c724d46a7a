#!/usr/bin/env python3
"""Writes doc/bathtub_slow.png, log10 of the bit error rate against sampling offset, one curve a slicer.

    python3 doc/plots/bathtub.py FILE [--out PNG]

FILE has the columns offset_ui and log10_ber, one block a slicer, each named by the comment above it.
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plot_data  # noqa: E402
from plot_data import PlotError  # noqa: E402

COLUMNS = ("offset_ui", "log10_ber")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file")
    parser.add_argument("--out")
    options = parser.parse_args()
    try:
        title, blocks = plot_data.read_blocks(options.file, COLUMNS)
        for name, data in blocks:
            if (data[:, 1] > 0).any():
                raise PlotError(f"{options.file}: {name} has a log10_ber above 0")
        text = plot_data.caption(options.file)
    except (PlotError, OSError) as error:
        print(f"bathtub.py: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, data in blocks:
        axes.plot(data[:, 0], data[:, 1], marker=".", markersize=3, linewidth=0.8, label=name)
    axes.axhline(-12, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("sampling offset from the trained sampling instant (UI)")
    axes.set_ylabel("log10 bit error rate")
    axes.set_ylim(-18, 0.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=8)
    figure.text(0.01, 0.01, text, fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    output = plot_data.output_path(options.out, "bathtub_slow.png")
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
