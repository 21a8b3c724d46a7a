#!/usr/bin/env python3
"""Writes tests/cases/drift_<corner>.txt from the drift bench at every point of the grid (make drift),
and copies each table into the corner's parameter file."""

import argparse
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

import make_params
import params

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/robslip.toml"
LIMITS = ROOT / "signoff" / "robslip.limits.toml"
PERIOD = 1e-9


def corner_point(corner):
    """The locked corner's own temperature and supply."""
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == corner:
            return float(entry["temp"]), float(entry["vdd"])
    raise RuntimeError(f"{LIMITS.relative_to(ROOT)} has no corner {corner}")


def read_point(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        key, text = (part.strip() for part in line.split("=", 1))
        values[key] = text.split()
    codes = [int(code) for code in values["codes"]]
    if codes != list(params.DRIFT_CODES):
        raise RuntimeError(f"{path} holds codes {codes}")
    rise = np.array([float(value) for value in values["rise_s"]])
    fall = np.array([float(value) for value in values["fall_s"]])
    return values["corner"][0], float(values["temp_c"][0]), float(values["vdd_v"][0]), np.array([rise, fall])


def gather(corner, out):
    """Each grid point's rising and falling delays, from the run folders of one signoff sim, as
    [edge, code, temperature, supply]."""
    delays = np.full((2, len(params.DRIFT_CODES), len(params.DRIFT_TEMPS), len(params.DRIFT_VDDS)), np.nan)
    for path in sorted((out / "spec" / "drift").glob("*/drift_point.txt")):
        found, temp, vdd, edges = read_point(path)
        if found != corner:
            raise RuntimeError(f"{path} is of corner {found}")
        t = [i for i, value in enumerate(params.DRIFT_TEMPS) if abs(value - temp) < 1e-6]
        v = [i for i, value in enumerate(params.DRIFT_VDDS) if abs(value - vdd) < 1e-9]
        if not t or not v:
            raise RuntimeError(f"{path} is off the grid ({temp:g} C, {vdd:g} V)")
        if not np.isnan(delays[0, 0, t[0], v[0]]):
            raise RuntimeError(f"{temp:g} C and {vdd:g} V were measured twice")
        delays[:, :, t[0], v[0]] = edges
    missing = [f"{temp:g} C and {vdd:g} V" for i, temp in enumerate(params.DRIFT_TEMPS)
               for j, vdd in enumerate(params.DRIFT_VDDS) if np.isnan(delays[0, 0, i, j])]
    if missing:
        raise RuntimeError("no point measured at " + ", ".join(missing) + f"; see the run folders in {out}")
    return delays


def unwrapped(delays, home):
    """One edge's delays [code, temperature, supply], each point moved by whole clock periods to
    within half a period of its neighbour, going out from the corner's own point, first along the
    supplies and then along the temperatures. A neighbour lies 33 to 39 C or 90 mV away, which
    moves the path by far less than half a period. Returns the delays and the points that moved."""
    result = delays.copy()
    moved = []
    home_temp, home_vdd = home

    def settle(target, reference):
        change, periods = params.period_change(result[(slice(None),) + target],
                                               result[(slice(None),) + reference], PERIOD)
        if np.any(periods):
            moved.append(target)
        result[(slice(None),) + target] = result[(slice(None),) + reference] + change

    for step in (-1, 1):
        j = home_vdd + step
        while 0 <= j < result.shape[2]:
            settle((home_temp, j), (home_temp, j - step))
            j += step
    for j in range(result.shape[2]):
        for step in (-1, 1):
            i = home_temp + step
            while 0 <= i < result.shape[1]:
                settle((i, j), (i - step, j))
                i += step
    return result, moved


def ordered_by_code(delays, home):
    """One edge's delays with each code's whole table moved by whole periods, so that at the
    corner's own point every code lies less than a period above the code before. The line only
    adds delay, and 32 codes add at most 0.75 ns (slow, 23.4 ps a code), so a code that counted
    its ck edges a period apart from the others in every run is put back. Returns the delays and
    the codes that moved."""
    result = delays.copy()
    moved = []
    for c in range(1, result.shape[0]):
        periods = np.floor((result[c][home] - result[c - 1][home]) / PERIOD)
        if periods:
            result[c] -= periods * PERIOD
            moved.append(c)
    return result, moved


def summary(table):
    """Lines of the table's figures: the change from 105 C to -40 C at each code and supply, and the
    largest temperature and supply coefficients between neighbouring grid points."""
    temps, vdds, delays = table["temps"], table["vdds"], table["delays"]
    lines = []
    for c, code in enumerate(table["codes"]):
        changes = ", ".join(f"{(delays[c, 0, j] - delays[c, -1, j]) * 1e12:+.1f} ps at {vdd:.2f} V"
                            for j, vdd in enumerate(vdds))
        lines.append(f"code {code}: {delays[c, -1, 1] * 1e12:.1f} ps at {temps[-1]:g} C and {vdds[1]:.2f} V, "
                     f"from {temps[-1]:g} C to {temps[0]:g} C {changes}")
    per_c = np.diff(delays, axis=1) / np.diff(temps)[None, :, None]
    per_v = np.diff(delays, axis=2) / np.diff(vdds)[None, None, :]
    c, i, j = np.unravel_index(np.argmax(np.abs(per_c)), per_c.shape)
    lines.append(f"largest temperature coefficient {per_c[c, i, j] * 1e12:+.2f} ps/C at code {table['codes'][c]}, "
                 f"{temps[i]:g} to {temps[i + 1]:g} C, {vdds[j]:.2f} V")
    c, i, j = np.unravel_index(np.argmax(np.abs(per_v)), per_v.shape)
    lines.append(f"largest supply coefficient {per_v[c, i, j] * 1e9:+.2f} ps/mV at code {table['codes'][c]}, "
                 f"{temps[i]:g} C, {vdds[j]:.2f} to {vdds[j + 1]:.2f} V")
    return lines


def generate(corner, jobs, simulate=True):
    out = ROOT / "build" / "drift" / corner
    command = ["signoff", "sim", CONFIG, "drift", "--corner", corner,
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in params.DRIFT_TEMPS),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in params.DRIFT_VDDS),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    if simulate:
        print(" ".join(command), flush=True)

        # each run compares its point with the committed table and fails where there is none yet,
        # so the runs are judged by the points that they wrote
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode not in (0, 1):
            raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}")
    else:
        print(f"the run folders of '{' '.join(command)}'", flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.monotonic() - start

    temp, vdd = corner_point(corner)
    home = (params.DRIFT_TEMPS.index(temp), params.DRIFT_VDDS.index(vdd))
    edges = gather(corner, out)
    rise, rise_moved = unwrapped(edges[0], home)
    fall, fall_moved = unwrapped(edges[1], home)
    for i, j in sorted(set(rise_moved + fall_moved)):
        print(f"the point at {params.DRIFT_TEMPS[i]:g} C and {params.DRIFT_VDDS[j]:g} V counted its edges a "
              "whole period apart from its neighbour at some code, and was moved back", flush=True)
    rise, rise_codes = ordered_by_code(rise, home)
    fall, fall_codes = ordered_by_code(fall, home)
    for c in sorted(set(rise_codes + fall_codes)):
        print(f"code {params.DRIFT_CODES[c]} counted its edges whole periods apart from the code below it, "
              "and was moved back at every point", flush=True)
    if np.max(np.abs(rise - fall)) > PERIOD / 4:
        raise RuntimeError("the rising and falling delays lie a quarter period or more apart")
    delays = (rise + fall) / 2
    table = {"codes": list(params.DRIFT_CODES), "temps": np.array(params.DRIFT_TEMPS),
             "vdds": np.array(params.DRIFT_VDDS), "delays": delays}

    target = ROOT / "tests" / "cases" / f"drift_{corner}.txt"
    source = "" if simulate else "the run folders of "
    header = [f"# generated by benches/make_drift.py from {source}'{' '.join(command)}' at {make_params.revision()}, "
              f"run folders under {out.relative_to(ROOT)}",
              "# delay from the clock pad to ck, the mean of the rising and falling edges, both dies at the "
              "temperature and supply; each drift_delay line holds the grid temperature by temperature, "
              "with the supplies in rising order within each"]
    target.write_text("\n".join(header + params.drift_table_lines(table)) + "\n")
    params.read_drift_table(target)
    print(f"wrote {target.relative_to(ROOT)}", flush=True)
    make_params.merge_drift(corner)

    for line in summary(table):
        print(f"{corner}: {line}", flush=True)
    if simulate:
        print(f"{corner}: {cpu:.0f} CPU s and {wall:.0f} s of wall time for "
              f"{len(params.DRIFT_TEMPS) * len(params.DRIFT_VDDS)} clock runs", flush=True)


def main():
    parser = argparse.ArgumentParser(description="the drift tables from the drift bench (make drift)")
    parser.add_argument("corners", nargs="*", default=list(make_params.CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--from-runs", action="store_true",
                        help="write the tables from the run folders of an earlier make drift, with no simulation")
    arguments = parser.parse_args()
    unknown = [corner for corner in arguments.corners if corner not in make_params.CORNERS]
    if unknown or arguments.jobs < 1:
        parser.print_usage(sys.stderr)
        return 2
    try:
        for corner in arguments.corners:
            generate(corner, arguments.jobs, not arguments.from_runs)
    except (RuntimeError, params.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"make_drift.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
