#!/usr/bin/env python3
"""Writes doc/deskew_codes.png, the deskew line's delay against code at the three corners.

    python3 doc/plots/deskew_codes.py [FOLDER]

FOLDER holds params_typical.txt, params_slow.txt and params_fast.txt (tests/cases by default).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import plot_data  # noqa: E402
from plot_data import PlotError  # noqa: E402

COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def code_tables(path):
    values = plot_data.read_keys(path, ("corner", "code_delay_s", "code_delay_fall_s"))
    rise = plot_data.read_numbers(path, "code_delay_s", values)
    fall = plot_data.read_numbers(path, "code_delay_fall_s", values)
    if rise.shape != (128,) or fall.shape != (128,):
        raise PlotError(f"{path}: the code tables must hold 128 values each")
    return " ".join(values["corner"]), rise, fall


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else plot_data.ROOT / "tests" / "cases"
    if len(sys.argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figure, (delay, step) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
        runs = []
        for corner in plot_data.CORNERS:
            path = folder / f"params_{corner}.txt"
            runs.append(plot_data.first_line(path))
            named, rise, fall = code_tables(path)
            if named != corner:
                raise PlotError(f"{path} holds the {named} corner")
            codes = np.arange(128)
            colour = COLOURS[corner]
            delay.plot(codes, rise * 1e12, color=colour, label=f"{corner}, rise")
            delay.plot(codes, fall * 1e12, color=colour, linestyle="--", label=f"{corner}, fall")
            step.plot(codes[1:], np.diff(rise) * 1e12, color=colour, linewidth=0.8, label=f"{corner}, rise")
            step.plot(codes[1:], np.diff(fall) * 1e12, color=colour, linewidth=0.8, linestyle="--",
                      label=f"{corner}, fall")
    except (PlotError, OSError) as error:
        print(f"deskew_codes.py: {error}", file=sys.stderr)
        return 1

    delay.set_ylabel("delay added to ck at the slicers (ps)")
    step.set_ylabel("step from the code below (ps)")
    step.axhline(30, color="grey", linestyle=":", linewidth=0.8)
    step.text(2, 29, "largest step allowed", fontsize=7, color="grey", va="top")
    for axes in (delay, step):
        axes.set_xlabel("deskew code")
        axes.set_xlim(0, 127)
        axes.grid(alpha=0.3)
    delay.legend(fontsize=7, ncol=1)
    figure.suptitle("deskew line, code_delay_s and code_delay_fall_s of the parameter files", fontsize=10)
    figure.text(0.01, 0.01, "\n".join(runs), fontsize=5)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    output = plot_data.ROOT / "doc" / "deskew_codes.png"
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
