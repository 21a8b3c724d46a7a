#!/usr/bin/env python3
"""Writes doc/margin_scan.png, the timing margin against a change, one panel a scan.

    python3 doc/plots/margin_scan.py FILE [--out PNG]

FILE has the columns change and margin_ui, one block a scan (supply change, noise), each named by
the comment above it, which becomes the panel's axis label.
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plot_data  # noqa: E402
from plot_data import PlotError  # noqa: E402

COLUMNS = ("change", "margin_ui")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file")
    parser.add_argument("--out")
    options = parser.parse_args()
    try:
        title, blocks = plot_data.read_blocks(options.file, COLUMNS)
        text = plot_data.caption(options.file)
    except (PlotError, OSError) as error:
        print(f"margin_scan.py: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, len(blocks), figsize=(3.6 * len(blocks), 3.4), dpi=100, sharey=True,
                                squeeze=False)
    for panel, (name, data) in zip(axes[0], blocks):
        panel.plot(data[:, 0], data[:, 1], marker=".", markersize=4, linewidth=0.8)
        panel.axhline(0, color="grey", linewidth=0.6)
        panel.set_xlabel(name)
        panel.grid(alpha=0.3)
    axes[0, 0].set_ylabel("margin (UI)")
    figure.suptitle(title, fontsize=8)
    figure.text(0.01, 0.01, text, fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    output = plot_data.output_path(options.out, "margin_scan.png")
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
