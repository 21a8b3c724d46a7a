#!/usr/bin/env python3
"""Writes doc/eye_<corner>.png, the lane's slicer input beside the model's at the trained code.

    python3 doc/plots/eye.py LANE_FOLDER [CORNER ...]

LANE_FOLDER holds one folder per corner as the lane bench leaves it (slicer_input.dat,
model_lane.log, command.log). The parameter file is the one model_lane.log names, or a copy of it beside that log.
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plot_data  # noqa: E402
from plot_data import PlotError  # noqa: E402


def trained(folder):
    log = folder / "model_lane.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    text = log.read_text()
    named = re.search(r"^parameters of corner (\S+) from (\S+)$", text, re.M)
    if not named:
        raise PlotError(f"{log} names no parameter file")
    values = plot_data.figures(text)
    code = int(plot_data.number(values, "deskew_code", log))
    beside = folder / Path(named.group(2)).name
    params = beside if beside.is_file() else Path(named.group(2))
    if not params.is_file():
        raise PlotError(f"{named.group(2)} is missing, and no copy lies in {folder}")
    return named.group(1), code, params, values


def panel(axes, phase, wave, eye, title):
    axes.plot(phase, wave * 1e3, color="tab:blue", linewidth=0.3, alpha=0.4)
    axes.axhline(0.0, color="grey", linewidth=0.6)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI of 500 ps), eye centre at 1")
    axes.set_title(f"{title}\n{eye['eye_height_mv']:.1f} mV, {eye['eye_width_ui']:.3f} UI", fontsize=9)
    axes.grid(alpha=0.3)


def plot_corner(folder, corner, output):
    run = plot_data.provenance(folder)
    params_corner, code, params, logged = trained(folder)
    if params_corner != corner:
        raise PlotError(f"{folder}: the model ran on the {params_corner} parameters")

    # transistors, over the bench's own window
    slicer = folder / "slicer_input.dat"
    time, wave = plot_data.read_waveform(slicer)
    ui, start, end = plot_data.lane_window(time[-1])
    lane_eye = plot_data.measure_eye(slicer, ui, start, end)
    bench_log = folder / "command.log"
    if not bench_log.is_file():
        raise PlotError(f"{bench_log} is missing")
    printed = plot_data.figures(bench_log.read_text())
    for name, tolerance in (("eye_height_mv", 0.05), ("eye_width_ui", 0.001)):
        expected = plot_data.number(printed, name, bench_log)
        if abs(lane_eye[name] - expected) > tolerance:
            raise PlotError(f"transistor eye {name} {lane_eye[name]} against {expected} in {bench_log}")

    # model, at the code the lane ran at
    with tempfile.TemporaryDirectory() as scratch:
        dump = Path(scratch) / "model_eye.txt"
        model = plot_data.run_tool("model_eye_dump", "--params", params, "--code", code, "--out", dump)
        model_time, model_wave = plot_data.read_waveform(dump)
    model_start = plot_data.number(model, "eye_from_s", "model_eye_dump")
    model_end = plot_data.number(model, "eye_to_s", "model_eye_dump")
    model_eye = {name: plot_data.number(model, name, "model_eye_dump")
                 for name in ("eye_height_mv", "eye_width_ui", "eye_center_ui")}

    # the dump must be the eye that the lane bench compared
    for name, tolerance in (("eye_height_mv", 0.01), ("eye_width_ui", 0.001)):
        expected = plot_data.number(logged, name, folder / "model_lane.log")
        if abs(model_eye[name] - expected) > tolerance:
            raise PlotError(f"model eye {name} {model_eye[name]} against {expected} in model_lane.log")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    panel(left, *plot_data.fold(time, wave, ui, start, end, lane_eye["eye_center_ui"]), lane_eye,
          f"transistors, schematic, clock extracted, {(end - start) / ui:.0f} UI")
    panel(right, *plot_data.fold(model_time, model_wave, ui, model_start, model_end, model_eye["eye_center_ui"]),
          model_eye, f"model, code {code}, {(model_end - model_start) / ui:.0f} UI")
    for name, colour in (("sample_phase_rise_ui", "tab:red"), ("sample_phase_fall_ui", "tab:green")):
        phase = (plot_data.number(model, name, "model_eye_dump") - model_eye["eye_center_ui"] + 1.0) % 1.0
        right.axvline(phase, color=colour, linewidth=0.8, label=name.split("_")[2] + " sample")
        right.axvline(phase + 1.0, color=colour, linewidth=0.8)
    right.legend(loc="lower right", fontsize=7)
    left.set_ylabel("pad_d minus vref (mV)")
    figure.suptitle(f"slicer input, {corner} corner, PRBS7", fontsize=10)
    figure.text(0.01, 0.01, f"run: {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("lane_folder", type=Path)
    parser.add_argument("corners", nargs="*", default=list(plot_data.CORNERS))
    options = parser.parse_args()
    try:
        for corner in options.corners:
            if corner not in plot_data.CORNERS:
                raise PlotError(f"unknown corner {corner}")
            plot_corner(options.lane_folder / corner, corner, plot_data.ROOT / "doc" / f"eye_{corner}.png")
    except (PlotError, OSError) as error:
        print(f"eye.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
