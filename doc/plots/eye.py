#!/usr/bin/env python3
"""Writes doc/eye_<corner>.png from the slicer input that a lane run left in its folder.

    python3 doc/plots/eye.py RUN_FOLDER CORNER "caption naming the run"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 0.5e-9
FROM = 32e-9


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder, corner, caption = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    data = np.loadtxt(folder / "slicer_input.dat")
    time, wave = data[:, 0], data[:, 1] * 1e3
    keep = time >= FROM
    time, wave = time[keep], wave[keep]

    # crossings placed at 0.5 and 1.5 UI
    sign = np.sign(wave)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    cross = time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    start = np.angle(np.mean(np.exp(2j * np.pi * cross / UI))) / (2 * np.pi) * UI - UI / 2

    # two UI a trace, cut where the fold wraps
    phase = np.mod(time - start, 2 * UI) / UI
    wave = wave.copy()
    wave[1:][np.diff(phase) < 0] = np.nan

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.plot(phase, wave, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(0.0, color="grey", linewidth=0.6)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI of 500 ps)")
    axes.set_ylabel("pad minus vref (mV)")
    axes.set_title(f"slicer input, {corner} corner, schematic", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    output = Path(__file__).resolve().parents[1] / f"eye_{corner}.png"
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
