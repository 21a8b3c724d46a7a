#!/usr/bin/env python3
"""Writes doc/training_trace.png, die B's deskew code and skips through the model's lane case.

    python3 doc/plots/training_trace.py PARAMS [--offset W] [--trace FILE]

model/bin/lane_trace trains the link on PARAMS with die A's framing W (5, as the lane bench) and
keeps its trace in FILE (build/plots/trace_<name of PARAMS>.txt by default).
"""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import plot_data  # noqa: E402
from plot_data import PlotError  # noqa: E402

COLUMNS = ("word_clock", "time_s", "dly", "slips", "skp", "up", "state")
STATES = {1: ("wait clock", "#eeeeee"), 2: ("deskew", "#dbe9f6"), 3: ("align", "#fde3c8"), 4: ("up", "#d8f0d3")}


def read_trace(path):
    title, blocks = plot_data.read_blocks(path, COLUMNS)
    if len(blocks) != 1:
        raise PlotError(f"{path}: {len(blocks)} blocks, one expected")
    data = blocks[0][1]
    if np.any(np.diff(data[:, 0]) != 1):
        raise PlotError(f"{path}: word clocks do not count up by one")
    if np.any((data[:, 2] < 0) | (data[:, 2] > 127)):
        raise PlotError(f"{path}: dly outside 0 to 127")
    if not np.all(np.isin(data[:, 6], (-1, 0, 1, 2, 3, 4))):
        raise PlotError(f"{path}: unknown sequencer state")
    return title, {name: data[:, index] for index, name in enumerate(COLUMNS)}


def spans(word_clock, state):
    """Runs of one sequencer state as (first, last, state)."""
    edges = np.nonzero(np.diff(state))[0]
    starts = np.concatenate([[0], edges + 1])
    ends = np.concatenate([edges, [len(state) - 1]])
    return [(word_clock[a], word_clock[b], int(state[a])) for a, b in zip(starts, ends)]


def tools():
    """The tree whose model and logic made the trace, as git names it."""
    result = subprocess.run(["git", "-C", str(plot_data.BIN.parent), "describe", "--always", "--dirty", "--abbrev=7"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"no git commit for {plot_data.BIN}: {result.stderr.strip()}")
    where = plot_data.BIN.resolve()
    shown = where.relative_to(plot_data.ROOT) if where.is_relative_to(plot_data.ROOT) else where
    return f"{shown} of commit {result.stdout.strip()}"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("params", type=Path)
    parser.add_argument("--offset", type=int, default=5)
    parser.add_argument("--trace", type=Path)
    options = parser.parse_args()
    try:
        trace = options.trace or plot_data.ROOT / "build" / "plots" / f"trace_{options.params.stem}.txt"
        trace.parent.mkdir(parents=True, exist_ok=True)
        result = plot_data.run_tool("lane_trace", "--params", options.params, "--offset", options.offset,
                                    "--out", trace)
        title, columns = read_trace(trace)
        code = int(plot_data.number(result, "deskew_code", "lane_trace"))
        up = int(plot_data.number(result, "up_word_clock", "lane_trace"))
        source = plot_data.first_line(options.params)
        tree = tools()
    except (PlotError, OSError) as error:
        print(f"training_trace.py: {error}", file=sys.stderr)
        return 1

    word_clock = columns["word_clock"]
    figure, axes = plt.subplots(2, 2, figsize=(9, 4.4), dpi=100, sharex="col", sharey="row",
                                gridspec_kw={"height_ratios": [3, 1], "width_ratios": [3, 1]})
    zoom = (max(up - 160, 0), word_clock[-1])
    for column, (low, high) in enumerate(((0, word_clock[-1]), zoom)):
        codes, skips = axes[0, column], axes[1, column]
        shown = set()
        for first, last, state in spans(word_clock, columns["state"]):
            if state in STATES:
                name, colour = STATES[state]
                codes.axvspan(first, last + 1, color=colour, label=None if name in shown else name)
                skips.axvspan(first, last + 1, color=colour)
                shown.add(name)
        codes.step(word_clock, columns["dly"], where="post", color="tab:blue", linewidth=0.8, label="dly")
        codes.axhline(code, color="grey", linestyle=":", linewidth=0.8)
        skips.step(word_clock, columns["slips"], where="post", color="tab:red", linewidth=0.8)
        skips.set_xlim(low, high)
        for part in (codes, skips):
            part.grid(alpha=0.3)
    axes[0, 0].set_ylabel("deskew code (dly)")
    axes[0, 0].set_ylim(-2, 130)
    axes[0, 0].legend(loc="upper right", fontsize=7, ncol=5)
    axes[0, 0].set_title(f"die B, model with the logic: trained at code {code}, up at word clock {up}", fontsize=9)
    axes[0, 1].set_title("settle and alignment", fontsize=9)
    axes[1, 0].set_ylabel("skips")
    axes[1, 0].set_xlabel("word clock of die B (8 ns); state read from the status register, up to 80 ns late",
                          fontsize=8)
    figure.text(0.01, 0.01, f"{title}, tools {tree}\nparameters: {source}", fontsize=5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    output = plot_data.ROOT / "doc" / "training_trace.png"
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
