"""Readers shared by the plot scripts. Every reader raises PlotError on a file it cannot read whole."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
# MODEL_BIN picks the model tools of another tree, such as the commit of the run being plotted
BIN = Path(os.environ.get("MODEL_BIN", ROOT / "model" / "bin"))
CORNERS = ("typical", "slow", "fast")


class PlotError(Exception):
    pass


# figures printed as "name = value"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(text):
    return {found.group(1): found.group(2) for found in map(FIGURE.match, text.splitlines()) if found}


def number(values, name, source):
    if name not in values:
        raise PlotError(f"{source} gives no {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise PlotError(f"{source}: {name} = {values[name]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{source}: {name} = {values[name]}")
    return value


def run_tool(name, *arguments):
    program = BIN / name
    if not program.is_file():
        raise PlotError(f"{program} is not built (make model)")
    result = subprocess.run([str(program), *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"{name} failed: {result.stderr.strip() or result.stdout.strip()}")
    return figures(result.stdout)


# tables

def read_blocks(path, columns, words=()):
    """Blocks of numbers separated by blank lines, each named by the comment just above it.

    A block may begin with a line of the column names. A cell holding one of the given words
    reads as NaN. Returns the file's first comment line and a list of (name, array) pairs.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    title = ""
    blocks = []
    name, rows = None, []

    def close():
        nonlocal name, rows
        if rows:
            blocks.append((name or f"block {len(blocks) + 1}", np.array(rows, dtype=float)))
        name, rows = None, []

    for index, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            close()
        elif text.startswith("#"):
            if index == 1:
                title = text.lstrip("# ")
            elif not rows:
                name = text.lstrip("# ")
        elif text.split() == list(columns) and not rows:
            continue
        else:
            cells = text.split()
            if len(cells) != len(columns):
                raise PlotError(f"{path}:{index}: {len(cells)} columns, {len(columns)} expected")
            row = []
            for cell in cells:
                if cell in words:
                    row.append(math.nan)
                    continue
                try:
                    value = float(cell)
                except ValueError:
                    raise PlotError(f"{path}:{index}: '{cell}' is not a number") from None
                if not math.isfinite(value):
                    raise PlotError(f"{path}:{index}: '{cell}' is not a finite number")
                row.append(value)
            rows.append(row)
    close()
    if not blocks:
        raise PlotError(f"{path} holds no data")
    return title, blocks


def read_waveform(path):
    """Two columns, time in s and a value, with time strictly increasing."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, two columns expected")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a NaN or an infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: time does not strictly increase")
    return data[:, 0], data[:, 1]


def first_line(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: the first line must be a comment naming the run")
    return lines[0].lstrip("# ")


def read_keys(path, keys):
    """Values of some keys of a parameter file (key = values), each given exactly once."""
    path = Path(path)
    first_line(path)
    found = {}
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        if "=" not in content:
            raise PlotError(f"{path}:{index}: no '=' in '{content[:40]}'")
        key, text = (part.strip() for part in content.split("=", 1))
        if key not in keys:
            continue
        if key in found:
            raise PlotError(f"{path}:{index}: {key} given twice")
        found[key] = text.split()
    missing = [key for key in keys if key not in found]
    if missing:
        raise PlotError(f"{path} gives no {', '.join(missing)}")
    return found


def read_numbers(path, key, values):
    try:
        numbers = np.array([float(item) for item in values[key]])
    except ValueError:
        raise PlotError(f"{path}: {key} is not numeric") from None
    if not np.all(np.isfinite(numbers)):
        raise PlotError(f"{path}: {key} holds a NaN or an infinite value")
    return numbers


# the lane's eye

def lane_window(last_time):
    """The transistor eye's window, as the lane bench's eye_and_energy takes it over the PRBS run."""
    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    words = int(np.ceil(lane.PRBS_BITS_MIN / 8)) + 2
    stop = lane.COMPARE_FROM + words * 8 * lane.UI + lane.FLUSH
    start = lane.COMPARE_FROM - 8e-9
    end = start + np.floor((stop - 1e-9 - start) / lane.UI) * lane.UI
    if last_time < stop * (1 - 1e-9):
        raise PlotError(f"the slicer input ends at {last_time * 1e9:.2f} ns, before the run's end at "
                        f"{stop * 1e9:.2f} ns")
    return lane.UI, start, end


def measure_eye(path, ui, start, end):
    values = run_tool("eye_measure", "--ui", f"{ui:.6e}", "--from", f"{start:.6e}", "--to", f"{end:.6e}", path)
    return {name: number(values, name, "eye_measure")
            for name in ("eye_height_mv", "eye_width_ui", "eye_center_ui")}


def fold(time, wave, ui, start, end, centre_ui):
    """Two UI a trace with the eye centre at 1 UI, cut where the fold wraps."""
    keep = (time >= start) & (time <= end)
    phase = np.mod((time[keep] - start) / ui - centre_ui + 1.0, 2.0)
    wave = np.array(wave[keep], dtype=float)
    wave[1:][np.diff(phase) < 0] = np.nan
    return phase, wave


# the run behind a figure

def provenance(folder):
    """Command and commit of the run that left a folder, from its run.txt or else from its path and git."""
    folder = Path(folder).resolve()
    record = folder / "run.txt"
    if record.is_file():
        values = dict(line.split(" = ", 1) for line in record.read_text().splitlines() if " = " in line)
        if "command" not in values or "commit" not in values:
            raise PlotError(f"{record} must give command and commit")
        return f"{values['command']}, commit {values['commit']}"

    parts = folder.parts
    command = None
    for index, part in enumerate(parts[:-3]):
        if part == "signoff" and parts[index + 2] == "spec":
            config, bench = parts[index + 1], parts[index + 3]
            corner = parts[index + 4] if len(parts) > index + 4 else ""
            if config.endswith(f".sim.{bench}"):
                command = f"signoff sim signoff/{config[:-len(bench) - 5]}.toml {bench} --corner {corner}"
            else:
                command = f"signoff run signoff/{config}.toml ({bench} at {corner})"
    if command is None:
        raise PlotError(f"{folder} is no signoff run folder and holds no run.txt")
    result = subprocess.run(["git", "-C", str(folder), "describe", "--always", "--dirty", "--abbrev=7"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"{folder}: no git commit ({result.stderr.strip()})")
    return f"{command}, commit {result.stdout.strip()}"


def caption(path):
    """The run behind a data file, or the file's own first line when it lies in no run folder."""
    path = Path(path)
    try:
        return "run: " + provenance(path.resolve().parent)
    except PlotError:
        title = first_line(path)
        where = path.resolve()
        shown = where.relative_to(ROOT) if where.is_relative_to(ROOT) else where
        return f"{shown}: {title}"


def output_path(text, default):
    return Path(text) if text else ROOT / "doc" / default
