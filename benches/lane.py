#!/usr/bin/env python3
"""robslip lane and block benches, run by signoff at one corner.

    python3 benches/lane.py blocks    block simulations, the model with the logic, and the timing margin
    python3 benches/lane.py lane      training on the committed parameter file, then the whole transistor lane
"""

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import mismatch
import params

UI = 0.5e-9
CLOCK_PERIOD = 2 * UI
SOURCE_EDGE = 40e-12
START = 1e-9
CODES = 128
WORD_CLOCK = 16 * UI

# far die's word framing: sent words start at bit FRAMING + 16k
FRAMING = 5

# PRBS run: the trained slips while settling, then the compared bits
TOGGLE_FIRST = 14e-9
TOGGLE_SPACING = 8e-9
REPLAY_FROM = 8e-9
COMPARE_FROM = 50e-9

# the last slip, about 10 ns after its toggle, and the tree's own latency of about 6 ns must
# both be over before the compared bits start
SLIP_SETTLE = 8e-9
PRBS_BITS_MIN = 254
FLUSH = 4e-9

# latency run: four skip states of 12 strobes or more, so that each leaves at least three words
# after two settling words under every swap and half phase; the last state needs the skip's own
# latency as well
LATENCY_FROM = 16e-9
LATENCY_STATE_FIRST = 64e-9
LATENCY_STATE = 48e-9
LATENCY_TAIL = 12e-9
LATENCY_SETTLE_WORDS = 2

# a clock path's rms jitter in seconds outside this range is taken for a failed measurement
JITTER_RANGE = (1e-15, 50e-12)

ROOT = Path.cwd()
MODEL_BIN = ROOT / "model" / "bin"


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDQ")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["vddq"] = float(env["SIGNOFF_VDDQ"])
    env["dir"] = Path(env["SIGNOFF_DIR"])
    return env


PRINTED = set()


def figure(name, value):
    PRINTED.add(name)
    print(f"{name} = {value:.6g}", flush=True)


def say(text):
    print(text, flush=True)


def tool(name):
    path = MODEL_BIN / name
    if not path.is_file():
        raise BenchError(f"{path} is not built (make model)")
    return str(path)


def printed_values(text, names=None):
    """The "name = value" lines of a tool's output, the last of each name, or only those in
    `names`; a value that is not a number fails."""
    values = {}
    for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        if names is not None and key not in names:
            continue
        try:
            values[key] = float(value)
        except ValueError:
            raise BenchError(f"{key} = {value} is not a number") from None
    return values


def measure(name, *arguments):
    result = subprocess.run([tool(name), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{name} failed: " + result.stderr.strip())
    return printed_values(result.stdout)


# ngspice

ERROR_PATTERN = re.compile(r"(?i)(^error|\berror:|fatal|aborted|timestep too small|"
                           r"singular matrix|could not find|unknown subckt|no such vector|"
                           r"source stepping failed|transient op failed)",
                           re.MULTILINE)


def preamble(env):
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'tx_slice.sp'}",
        f".include {ROOT / 'spice' / 'rx_slice.sp'}",
        f".include {ROOT / 'benches' / 'package_trace.sp'}",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(env, name, text):
    deck = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"],
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = log.read_text(errors="replace")
    found = ERROR_PATTERN.search(output)
    if result.returncode != 0 or found:
        reason = found.group(0) if found else f"exit {result.returncode}"
        raise BenchError(f"ngspice run {name} failed ({reason}); see {log}")
    return output, cpu


def read_columns(path, count):
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != count:
        raise BenchError(f"{path}: expected {count} columns of data, got {data.shape}")
    return data


def crossings(time, wave, level, direction):
    above = wave > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integral(time, wave):
    return float(np.sum(np.diff(time) * (wave[1:] + wave[:-1]) / 2))


# stimuli

def driver_code():
    text = (ROOT / "spice" / "tx_driver.sp").read_text()
    found = re.search(r"default code:\s*en7\.\.en0\s*=\s*([01]{8})", text)
    if not found:
        raise BenchError("spice/tx_driver.sp states no default code")
    bits = found.group(1)
    return [int(bit) for bit in reversed(bits)]


# start states with ck low and skp low; the dividers have no reset
START_STATES = {
    "xrx.xdiv2": ("div2", {"m": 0, "mb": 1, "s": 0, "sb": 1}),
    "xrx.xdiv4": ("div2", {"m": 0, "mb": 1, "s": 1, "sb": 0}),
    "xrx.xskip": ("skip_sel", {"sync1_m": 1, "sync1_s": 0, "sync2_m": 1, "sync2_s": 0,
                               "ena_m": 1, "ena_s": 0, "enb_m": 0, "enb_s": 1}),
}


# clk_rx couples its pair into self-biased inverters, which recentre within about 0.5 ns while the
# pad is still, so the forwarded clock must run from the first moment of a run. The lane and
# receiver runs open with a run-in of four clock periods, which bring every divider back to its
# start state, from a first edge 50 ps into the run, and their times are read back by RUN_IN.
RUN_IN_PERIODS = 4
RUN_IN_FIRST_EDGE = 50e-12
RUN_IN = RUN_IN_PERIODS * CLOCK_PERIOD - (START + UI) + RUN_IN_FIRST_EDGE

# clk_rx at the pad's mean, its output low as the dividers' states assume
CLOCK_PAD = "pad_c"
CLOCK_FILTER = "xrx.xclkrx.ref"
CLOCK_RECEIVER = ("xrx.xclkrx", "clk_rx", {"p1": 1, "n1": 0, "hold_up": 0, "hold_down": 0,
                                              "enable": 1, "disable": 0})


def stated_nodes(cell):
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    found = re.search(r"state nodes for \.ic:\s*([\w ]+)", text)
    if not found:
        raise BenchError(f"spice/{cell}.sp states no nodes for .ic")
    return found.group(1).split()


def state_lines(instance, cell, levels):
    if sorted(stated_nodes(cell)) != sorted(levels):
        raise BenchError(f"the state nodes of {cell} changed")
    return [f".ic v({instance}.{node})={'{vdd}' if level else '0'}" for node, level in levels.items()]


def clock_receiver_state(instance=CLOCK_RECEIVER[0]):
    _, cell, levels = CLOCK_RECEIVER
    return "\n".join(state_lines(instance, cell, levels))


def start_state(pad_mean):
    """Divider and switch states, and the clock pad and clk_rx's threshold filter at the pad's mean.

    Started from 0 V, the filter gives the first forwarded edges as runts that div2 may or may not
    count, which moves every tree bit by two edges. With the pad and the filter at the pad's mean
    in the operating point, clk_rx's coupling capacitors also start charged as they run, so every
    edge of the run-in gives a whole ck pulse and the tree counts them as the model does."""
    lines = []
    for instance, (cell, levels) in START_STATES.items():
        lines += state_lines(instance, cell, levels)
    lines.append(f".ic v({CLOCK_PAD})={pad_mean:.6g} v({CLOCK_FILTER})={pad_mean:.6g}")
    lines.append(clock_receiver_state())
    return "\n".join(lines)


def prbs_bits(count):
    result = subprocess.run([tool("prbs_gen"), "--seed", "127", "--count", str(count)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("prbs_gen failed: " + result.stderr.strip())
    bits = re.sub(r"\s", "", result.stdout)
    if len(bits) != count or set(bits) - {"0", "1"}:
        raise BenchError("prbs_gen gave an unexpected pattern")
    return bits


def pwl(levels, vdd, first=0):
    """Bit levels at UI spacing, levels[0] in UI `first` from START, 40 ps edges centred on each
    boundary, RUN_IN later in the run."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            middle = RUN_IN + START + (first + index) * UI
            if middle - SOURCE_EDGE / 2 <= 0:
                raise BenchError("a source edge falls before the start of the run")
            points.append((middle - SOURCE_EDGE / 2, levels[index - 1] * vdd))
            points.append((middle + SOURCE_EDGE / 2, levels[index] * vdd))
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def run_in_columns(data):
    """The columns of a run with a run-in, from the end of the run-in, timed as the other runs."""
    data = data[data[:, 0] >= RUN_IN]
    data[:, 0] -= RUN_IN
    return data


def static_sources(names, levels):
    lines = []
    for name, level in zip(names, levels):
        value = "{vdd}" if level else "0"
        lines.append(f"v{name} {name}_src 0 {value}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def lane_deck(env, data_levels, code, skip_times, stop, saves, datafile, reference):
    clock_levels = [index % 2 for index in range(-2 * RUN_IN_PERIODS, len(data_levels))]
    en_names = [f"en{bit}" for bit in range(8)]
    dly_names = [f"dly{bit}" for bit in range(7)]
    code_levels = [(code >> bit) & 1 for bit in range(7)]

    skp_points = [(0.0, 0.0)]
    level = 0.0
    for when in skip_times:
        skp_points.append((RUN_IN + when - SOURCE_EDGE / 2, level))
        level = env["vdd"] - level
        skp_points.append((RUN_IN + when + SOURCE_EDGE / 2, level))
    skp = " ".join(f"{t:.5e} {v:.4g}" for t, v in skp_points)

    return f"""robslip lane at {env['SIGNOFF_CORNER']}
{preamble(env)}
* supplies, each die apart so energy can be split
vdd_tx vdd_tx 0 {{vdd}}
vddq_tx vddq_tx 0 {{vddq}}
vdd_rx vdd_rx 0 {{vdd}}
vddq_rx vddq_rx 0 {{vddq}}

* bench sources, 40 ps edges through 50 ohm
vdin din_src 0 pwl({pwl(data_levels, env['vdd'])})
rdin din_src din 50
vckin ckin_src 0 pwl({pwl(clock_levels, env['vdd'], -2 * RUN_IN_PERIODS)})
rckin ckin_src ckin 50

* driver code and deskew code, static
{static_sources(en_names, driver_code())}
{static_sources(dly_names, code_levels)}

* skip control from the logic
vskp skp_src 0 pwl({skp})
rskp skp_src skp 200

xtx din ckin en0 en1 en2 en3 en4 en5 en6 en7 tx_d tx_c vddq_tx vdd_tx 0 tx_slice
xchannel tx_d tx_c pad_d pad_c 0 package_pair
* the code is static, so code_latch stays open
rword word_clk 0 1k
xrx pad_d pad_c word_clk dly0 dly1 dly2 dly3 dly4 dly5 dly6 skp
+ q0 q1 q2 q3 q4 q5 q6 q7 ck4 present vddq_rx vdd_rx 0 rx_slice

{start_state(reference)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* klu halves the cost of the long transient; it moved the eye by 0.013 mV against the default solver
option noinit klu
save {' '.join(saves)}
tran 20p {RUN_IN + stop:.4e}
wrdata {datafile} {' '.join(saves)}
quit
.endc
.end
"""


# block simulations

def run_block_deck(env, relative, figures, values=None, name=None):
    """A deck of benches/blocks at this corner; `values` replaces the deck's own .param line that
    sets them, and `name` names the run's files."""
    path = ROOT / relative
    if not path.is_file():
        raise BenchError(f"{relative} is missing")
    lines = path.read_text().splitlines()
    if values:
        wanted = set(values)
        for index, line in enumerate(lines):
            found = re.match(r"^\.param\s+(.*)$", line)
            names = re.findall(r"(\w+)=", found.group(1)) if found else []
            if names and set(names) == wanted:
                lines[index] = ".param " + " ".join(f"{key}={values[key]}" for key in names)
                break
        else:
            raise BenchError(f"{relative} has no .param line setting exactly {', '.join(sorted(wanted))}")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    text = f"{lines[0]}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
    text += ".param vdd={} vddq={}\n".format(env["vdd"], env["vddq"])
    text += body + "\n"
    output, _ = run_ngspice(env, name or path.stem, text)
    found = {"output": output}
    printed = printed_values(output, figures)
    for wanted in figures:
        if wanted not in printed:
            raise BenchError(f"{relative} printed no {wanted}")
        found[wanted] = printed[wanted]
    return found


# the deskew line is measured in two runs side by side, each from its first code: the lower half,
# and the upper half after the four codes below it, which leave every switched load of the line
# as the run through all codes does (doc/notes/deskew-codes-split.md)
DESKEW_RUNS = ((0, 64, 0), (60, 68, 4))


def code_rows(output, first, count):
    """Rising and falling delays in seconds of the codes that a deskew_codes run printed."""
    rows = re.findall(r"^code (\d+) rise (\S+) ps fall (\S+) ps$", output, re.MULTILINE)
    if [int(code) for code, _, _ in rows] != list(range(first, first + count)):
        raise BenchError(f"deskew_codes did not print the delay of every code from {first} to {first + count - 1}")
    try:
        rising = np.array([float(rise) for _, rise, _ in rows]) * 1e-12
        falling = np.array([float(fall) for _, _, fall in rows]) * 1e-12
    except ValueError as error:
        raise BenchError(f"deskew_codes printed a delay that is no number: {error}") from error
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise BenchError("deskew_codes printed a delay that is not finite")
    return rising, falling


def code_table_figures(rising, falling):
    """The line's figures from its rising and falling delays by code, in ps."""
    steps = np.concatenate([np.diff(rising), np.diff(falling)])
    rise_range = rising[-1] - rising[0]
    fall_range = falling[-1] - falling[0]
    lsb = np.concatenate([np.full(len(rising) - 1, rise_range), np.full(len(falling) - 1, fall_range)])
    lsb /= len(rising) - 1
    return {
        "delay_step_ps": float(np.max(np.abs(steps))) * 1e12,
        "delay_range_ps": min(rise_range, fall_range) * 1e12,
        "delay_min_ps": max(rising[0], falling[0]) * 1e12,
        "nonmonotonic_codes": int(np.sum((np.diff(rising) < 0) | (np.diff(falling) < 0))),
        "dnl_max_ps": float(np.max(np.abs(steps - lsb))) * 1e12,
    }


def deskew_codes(env):
    with concurrent.futures.ThreadPoolExecutor(len(DESKEW_RUNS)) as pool:
        jobs = [pool.submit(run_block_deck, env, "benches/blocks/deskew_codes.sp", ("code_hold_margin_ps",),
                            {"first": first, "codes": count}, f"deskew_codes_{first}")
                for first, count, _ in DESKEW_RUNS]
        runs = [job.result() for job in jobs]
    if not any("power_mid_uw" in printed_values(run["output"]) for run in runs):
        raise BenchError("no deskew_codes run printed the line's power at code 64")

    rising = []
    falling = []
    for run, (first, count, lead) in zip(runs, DESKEW_RUNS):
        run_rising, run_falling = code_rows(run["output"], first, count)
        rising.append(run_rising[lead:])
        falling.append(run_falling[lead:])
    delays = {"rising": np.concatenate(rising), "falling": np.concatenate(falling)}
    if len(delays["rising"]) != CODES:
        raise BenchError(f"the deskew_codes runs gave {len(delays['rising'])} codes")
    delays.update(code_table_figures(delays["rising"], delays["falling"]))
    delays["code_hold_margin_ps"] = min(run["code_hold_margin_ps"] for run in runs)
    for name in ("delay_step_ps", "delay_range_ps", "delay_min_ps", "code_hold_margin_ps"):
        figure(name, delays[name])
    if delays["code_hold_margin_ps"] < 0:
        raise BenchError("deskew_codes changed code before its slowest edge left the line")
    return delays


def model_parameters(env):
    """Block measurements at this corner; returns the model's parameter file and the code table."""
    try:
        return params.measure(env, sys.modules[__name__], lambda: deskew_codes(env))
    except params.MeasureError as error:
        raise BenchError(str(error)) from error


def align_offsets(env, parameter_file):
    """The model with the eight-lane logic at this corner, trained from each of the 16 offsets."""
    result = subprocess.run([tool("robslip_link"), "--params", str(parameter_file), "--offsets"],
                            capture_output=True, text=True)
    (env["dir"] / "model_offsets.log").write_text(result.stdout + result.stderr)

    # an offset that never aligns is a figure, the length of its run; a model that stops is a failure
    values = printed_values(result.stdout)
    names = ("offsets_aligned", "align_word_clocks", "deskew_word_clocks")
    missing = [name for name in names if name not in values]
    if missing or result.returncode not in (0, 1):
        raise BenchError("the model's offsets failed: " + (result.stderr.strip() or result.stdout[-400:]))
    if result.returncode == 1 and values["offsets_aligned"] == 16:
        raise BenchError("the model's offsets failed with every offset aligned: " + result.stderr.strip())
    for name in names:
        figure(name, values[name])

    # the worst word latency over lanes and alignments, from the pad, with the logic's assumed clock insertion
    for name in ("latency_ns", "latency_ui_apart_ns"):
        if name in values:
            figure(f"model_{name}", values[name])
    return values


def committed_parameters(env):
    """The parameter file committed for this corner, which the logic bench and the lane read."""
    return ROOT / "tests" / "cases" / f"params_{env['SIGNOFF_CORNER']}.txt"


def parameter_change(env, parameter_file):
    """The logic bench and the lane train on the committed parameter file of this corner, so a
    circuit change that moves the model must be followed by make params."""
    committed = committed_parameters(env)
    try:
        fresh = params.read_parameters(parameter_file)
        kept = params.read_parameters(committed)
        change, key = params.timing_change(fresh, kept)
        level, level_key = params.level_change(fresh, kept)
    except params.MeasureError as error:
        raise BenchError(f"no comparison with {committed.relative_to(ROOT)}: {error}") from error
    if change > 0:
        say(f"largest timing change against {committed.relative_to(ROOT)}: {key}, {change * 1e12:.3f} ps")
    else:
        say(f"no timing parameter differs from {committed.relative_to(ROOT)}")
    if level > 0:
        say(f"largest level change against {committed.relative_to(ROOT)}: {level_key}, {level * 1e3:.4f} mV")
    else:
        say(f"no level differs from {committed.relative_to(ROOT)}")
    figure("params_change_ps", change * 1e12)
    figure("params_level_change_mv", level * 1e3)


def clock_jitter(env, code):
    """Random jitter of the clock path at a deskew code, rms in seconds, from benches/jitter.py."""
    try:
        import jitter
    except ImportError as error:
        raise BenchError(f"the clock path's jitter can't be measured: {error}") from error
    try:
        result = jitter.clock_jitter(env, code)
        lines = jitter.report(result)
        rms = float(result["clock_jitter_rms_s"])
    except jitter.JitterError as error:
        raise BenchError(f"the clock path's jitter at code {code}: {error}") from error
    for line in lines:
        say(line)
    if not JITTER_RANGE[0] < rms < JITTER_RANGE[1]:
        raise BenchError(f"the clock path's jitter at code {code} came out as {rms:.4g} s rms")
    return rms


def mismatch_terms(env):
    """The slicer's offset and the duty cycle at ck over 10 mismatch samples at this corner, run
    here because benches share no results: the offset's |mean| + 3 sigma and the duty's 3 sigma."""
    header, _, _ = mismatch.without_supplies(Path(env["SIGNOFF_HEADER"]).read_text())
    try:
        result = mismatch.samples(env["dir"] / "samples", header, env["SIGNOFF_NETLIST"], env["vdd"], env["vddq"],
                                  params.PARALLEL_RUNS)
    except mismatch.SampleError as error:
        raise BenchError(f"the mismatch samples: {error}") from error
    lines, figures = mismatch.report(result)
    for line in lines:
        say(line)
    for name, value in figures.items():
        figure(name, value)
    return result["offset"]["bound"], result["duty_ck"]["three_sigma"]


def timing_margin(env, parameter_file, retrain_s):
    """The model's timing margin at 1e-12 at the code that training finds at this corner, with
    the clock path's jitter measured at that code and the mismatch sampled at this corner."""
    trained = trained_state(env, parameter_file)
    code = trained["deskew_code"]
    try:
        resolution = params.read_parameters(parameter_file)["slicer_resolution_v"]
    except (params.MeasureError, KeyError) as error:
        raise BenchError(f"no slicer_resolution_v in {parameter_file}: {error}") from error
    say(f"slicer resolution {resolution * 1e3:.2f} mV, from {parameter_file}")
    offset, duty = mismatch_terms(env)
    rms = clock_jitter(env, code)

    terms = ["--clock-jitter-s", f"{rms:.6e}", "--slicer-offset-3sigma-v", f"{offset:.6g}",
             "--duty-mismatch-3sigma-pct", f"{duty:.6g}"]
    arguments = ["--params", str(parameter_file), "--code", str(code), *terms, "--retrain-s", f"{retrain_s:.6g}",
                 "--bathtub", str(env["dir"] / "bathtub.txt"), "--scans", str(env["dir"] / "margin_scans.txt"),
                 "--grid", str(env["dir"] / "drift_grid.txt")]
    result = subprocess.run([tool("robslip_margin"), *arguments], capture_output=True, text=True)
    (env["dir"] / "margin.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("robslip_margin failed: " + (result.stderr.strip() or result.stdout[-400:]))
    values = printed_values(result.stdout)
    if "timing_margin_ui" not in values:
        raise BenchError("robslip_margin printed no timing_margin_ui")

    # the terms, the scans' figures and the lines that qualify them, in the tool's order; a figure
    # that the block measurements printed already (the slicer's resolution) is not printed twice
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+)\s*=\s*(\S+)$", line)
        if found and found.group(1) in PRINTED:
            say(f"the margin takes {line.strip()}")
        elif found:
            figure(found.group(1), values[found.group(1)])
        elif not line.startswith("parameters of corner"):
            say(line)
    eight_lanes(env, parameter_file, code, terms)


# the eight-lane estimate's figures that the bench prints, under its own names; the whole output,
# with every assumption, is in lanes.log
EIGHT_LANE_FIGURES = {
    "common_run_codes": "eight_lane_common_run_codes", "common_run_ps": "eight_lane_common_run_ps",
    "run_loss_ps": "eight_lane_run_loss_ps", "skew_spread_pp_ps": "eight_lane_skew_spread_ps",
    "prbs_errors": "eight_lane_prbs_errors", "timing_margin_ui": "eight_lane_timing_margin_ui",
    "table_timing_margin_ui": "eight_lane_table_margin_ui",
}


def eight_lanes(env, parameter_file, code, margin_arguments):
    """Eight data lanes on the one clock path at the trained code, an estimate from the model."""
    result = subprocess.run([tool("robslip_lanes"), "--params", str(parameter_file), "--code", str(code),
                             *margin_arguments], capture_output=True, text=True)
    (env["dir"] / "lanes.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("robslip_lanes failed: " + (result.stderr.strip() or result.stdout[-400:]))
    values = printed_values(result.stdout)
    missing = [name for name in EIGHT_LANE_FIGURES if name not in values]
    if missing:
        raise BenchError("robslip_lanes printed no " + ", ".join(missing))
    say("eight lanes on one clock path, an estimate from the model with the skews, offsets and "
        "crosstalk stated in lanes.log")
    for name, printed in EIGHT_LANE_FIGURES.items():
        figure(printed, values[name])


def blocks(env):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameter_file, delays = model_parameters(env)
    say(f"model parameters written to {parameter_file}")
    parameter_change(env, parameter_file)

    aligned = align_offsets(env, parameter_file)
    retrain = (aligned["deskew_word_clocks"] + aligned["align_word_clocks"]) * WORD_CLOCK

    # the margin is taken at the trained point, which a lane that can't align from every offset lacks
    # energy is held at typical alone, so the energy run is left out elsewhere to keep CI's CPU down
    if aligned["offsets_aligned"] == 16 and env["SIGNOFF_CORNER"] == "typical":
        with concurrent.futures.ThreadPoolExecutor(1) as pool:
            energy = pool.submit(energy_estimate, env, parameter_file)
            timing_margin(env, parameter_file, retrain)
            energy_report(env, energy.result())
    elif aligned["offsets_aligned"] == 16:
        say(f"the energy of eight lanes is estimated at typical alone, not at {env['SIGNOFF_CORNER']}")
        timing_margin(env, parameter_file, retrain)
    else:
        say(f"the model aligned from {aligned['offsets_aligned']:.0f} of 16 offsets, so the lane is not "
            "trained and neither the timing margin nor the energy of eight lanes is measured")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("blocks_cpu_s", (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))
    return parameter_file, delays


# the lane

LANE_SAVES = (["v(pad_d)", "v(xrx.vref)", "v(ck4)", "v(xrx.ck2s)", "v(xrx.ck)"] +
              [f"v(q{bit})" for bit in range(8)] +
              ["i(vdd_tx)", "i(vddq_tx)", "i(vdd_rx)", "i(vddq_rx)"])


def trained_state(env, parameter_file):
    """Train the model's two dies at this corner; the lane applies what the logic found."""
    result = subprocess.run([tool("robslip_link"), "--params", str(parameter_file), "--case", "lane",
                             "--offset", str(FRAMING)], capture_output=True, text=True)
    (env["dir"] / "model_lane.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("the model's lane case failed: " + (result.stderr.strip() or result.stdout[-400:]))
    values = printed_values(result.stdout)
    wanted = ("up", "deskew_code", "slips", "swap", "half", "word_clk_parity", "eye_height_mv",
              "eye_width_ui", "align_word_clocks")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError("the model's lane case printed no " + ", ".join(missing))
    if values["up"] != 1:
        raise BenchError("the model's lane case did not come up")
    trained = {name: int(values[name]) for name in ("deskew_code", "slips", "swap", "half", "word_clk_parity")}
    for name, value in trained.items():
        figure(name, value)
    figure("model_eye_height_mv", values["eye_height_mv"])
    figure("model_eye_width_ui", values["eye_width_ui"])
    trained["eye_height_mv"] = values["eye_height_mv"]
    trained["eye_width_ui"] = values["eye_width_ui"]
    return trained


def toggle_times(count, first):
    return tuple(first + index * TOGGLE_SPACING for index in range(count))


def run_side_by_side(env, decks):
    """Run ngspice decks at once, one thread each; returns each run's CPU seconds."""
    running = []
    for name, text in decks:
        (env["dir"] / f"{name}.sp").write_text(text)
        log = (env["dir"] / f"{name}.log").open("w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=env["dir"], stdout=log,
                                   stderr=subprocess.STDOUT)
        running.append((name, process, log))
    cpu = {}
    failures = []
    for name, process, log in running:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        output = (env["dir"] / f"{name}.log").read_text(errors="replace")
        found = ERROR_PATTERN.search(output)
        if process.returncode != 0 or found:
            reason = found.group(0) if found else f"exit {process.returncode}"
            failures.append(f"ngspice run {name} failed ({reason}); see {env['dir'] / (name + '.log')}")
    if failures:
        raise BenchError("; ".join(failures))
    return cpu


def lane_columns(env, name):
    data = run_in_columns(read_columns(env["dir"] / f"{name}.dat", len(LANE_SAVES) + 1))
    return data[:, 0], {saved: data[:, index + 1] for index, saved in enumerate(LANE_SAVES)}


def slips_seen(time, column, vdd, toggles):
    """Times at which ck2s shows each stretched low phase (the end of the stretch)."""
    rises = crossings(time, column["v(xrx.ck2s)"], vdd / 2, +1)
    rises = rises[rises > toggles[0] - CLOCK_PERIOD] if toggles else rises[:0]
    gaps = np.diff(rises)
    return rises[1:][gaps > 2.5 * CLOCK_PERIOD]


def strobe_record(time, column, vdd, slips, start, path):
    """ck4 falling edges from start on: time, skip state and q0..q7 as the logic takes them."""
    strobes = crossings(time, column["v(ck4)"], vdd / 2, -1)
    strobes = strobes[(strobes > start) & (strobes < time[-1] - 0.5e-9)]
    lines = []
    for strobe in strobes:
        state = int(np.sum(slips < strobe)) % 4
        bits = "".join("1" if np.interp(strobe, time, column[f"v(q{bit})"]) > vdd / 2 else "0"
                       for bit in range(8))
        lines.append(f"{strobe:.6e} {state} {bits}")
    path.write_text("\n".join(lines) + "\n")
    return strobes


def pad_start(time, column, bits):
    """Time at the RX pad of the start of bit 0, from the data crossings against vref."""
    wave = column["v(pad_d)"] - column["v(xrx.vref)"]
    found = np.sort(np.concatenate([crossings(time, wave, 0.0, +1), crossings(time, wave, 0.0, -1)]))
    changes = np.array([START + index * UI for index in range(1, len(bits)) if bits[index] != bits[index - 1]])
    if len(found) < 16 or len(changes) < 16:
        raise BenchError("too few data crossings at the pad to place bit 0")

    # each crossing belongs to the latest change of the sent bits before it, within a few UI
    best = None
    for lag in np.arange(0.0, 4 * UI, UI / 50):
        late = found[found > START + lag + UI]
        nearest = np.abs(late[:, None] - (changes[None, :] + lag)).min(axis=1)
        score = np.mean(nearest)
        if best is None or score < best[0]:
            best = (score, lag)
    score, lag = best
    if score > UI / 8:
        raise BenchError(f"the pad crossings do not follow the bits sent ({score * 1e12:.0f} ps apart)")
    late = found[found > START + lag + UI]
    index = np.abs(late[:, None] - (changes[None, :] + lag)).argmin(axis=1)
    return START + float(np.median(late - changes[index]))


def lane_words(env, parameter_file, strobes, bits_file, start, code, *choice):
    arguments = ["--params", str(parameter_file), "--strobes", str(strobes), "--bits", str(bits_file),
                 "--pad-start", f"{start:.6e}", "--code", str(code), *choice]
    result = subprocess.run([tool("lane_words"), *arguments], capture_output=True, text=True)
    name = "lane_words_" + ("trained" if "--swap" in choice else "latency")
    (env["dir"] / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("lane_words failed: " + result.stderr.strip())
    return printed_values(result.stdout)


def compare_prbs(env, time, column, stop):
    vdd = env["vdd"]
    strobes = crossings(time, column["v(ck4)"], vdd / 2, -1)
    strobes = strobes[(strobes > COMPARE_FROM) & (strobes < stop - 0.5e-9)]
    if len(strobes) * 8 < PRBS_BITS_MIN:
        raise BenchError(f"only {len(strobes)} words in the compare window")
    received = []
    for strobe in strobes:
        for bit in range(8):
            level = np.interp(strobe, time, column[f"v(q{bit})"])
            received.append("1" if level > vdd / 2 else "0")
    bits_file = env["dir"] / "received.bits"
    bits_file.write_text("".join(received) + "\n")
    compared = measure("prbs_compare", "--bits", str(bits_file))
    figure("prbs_bits", compared["prbs_bits"])
    figure("prbs_errors", compared["prbs_errors"])


def sample_offset(edges, eye_from, eye_center_ui, aperture):
    """Where the slicers decide against the eye centre, in UI from -0.5 to 0.5: each ck crossing
    plus the slicer's aperture, averaged on the circle."""
    turns = np.exp(2j * np.pi * (np.asarray(edges) + aperture - eye_from) / UI)
    phase = np.angle(np.mean(turns)) / (2 * np.pi)
    return float(np.mod(phase - eye_center_ui + 0.5, 1.0) - 0.5)


def eye_and_energy(env, time, column, stop, aperture):
    vdd = env["vdd"]

    # eye at the slicer input over the compared bits
    eye_file = env["dir"] / "slicer_input.dat"
    np.savetxt(eye_file, np.column_stack([time, column["v(pad_d)"] - column["v(xrx.vref)"]]),
               fmt=("%.12e", "%.6e"))
    eye_from = COMPARE_FROM - 8e-9
    eye_to = eye_from + np.floor((stop - 1e-9 - eye_from) / UI) * UI
    eye = measure("eye_measure", "--ui", f"{UI:.6e}", "--from", f"{eye_from:.6e}",
                  "--to", f"{eye_to:.6e}", str(eye_file))
    figure("eye_height_mv", eye["eye_height_mv"])
    figure("eye_width_ui", eye["eye_width_ui"])

    # where the slicers decide against the eye centre
    edges = np.concatenate([crossings(time, column["v(xrx.ck)"], vdd / 2, +1),
                            crossings(time, column["v(xrx.ck)"], vdd / 2, -1)])
    edges = edges[(edges >= eye_from) & (edges <= eye_to)]
    figure("sample_offset_ui", sample_offset(edges, eye_from, eye["eye_center_ui"], aperture))

    # energy from every supply over the same window
    window = (time >= eye_from) & (time <= eye_to)
    supplies = {"i(vdd_tx)": vdd, "i(vddq_tx)": env["vddq"], "i(vdd_rx)": vdd,
                "i(vddq_rx)": env["vddq"]}
    total = 0.0
    for name, volts in supplies.items():
        power = -volts * integral(time[window], column[name][window]) / (eye_to - eye_from)
        figure("power_" + name[2:-1] + "_mw", power * 1e3)
        total += power
    figure("energy_pj_per_bit", total * UI * 1e12)
    return eye


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError("the transistor eye is closed, so the model cannot be compared with it")
    return 100 * abs(model - transistors) / transistors


def lane(env, parameter_file):
    # a crossing run trains at the corner's own point and runs at the crossing, so both are named
    values = params.read_parameters(parameter_file)
    say(f"trained on {parameter_file.relative_to(ROOT)} ({values['corner']}, {values['temp_c']:g} C, "
        f"{values['vdd_v']:.3f} V) and run at {params.corner_temperature():g} C, {env['vdd']:.3f} V")
    trained = trained_state(env, parameter_file)
    code = trained["deskew_code"]
    slips = trained["slips"]

    # the PRBS run takes the model's slips while it settles; the latency run starts from none
    # and steps through all four skip states
    prbs_toggles = toggle_times(slips, TOGGLE_FIRST)
    latency_toggles = tuple(LATENCY_STATE_FIRST + index * LATENCY_STATE for index in range(3))
    words = int(np.ceil(PRBS_BITS_MIN / 8)) + 2
    prbs_stop = COMPARE_FROM + words * 8 * UI + FLUSH
    latency_stop = LATENCY_STATE_FIRST + 3 * LATENCY_STATE + LATENCY_TAIL
    stop = max(prbs_stop, latency_stop)
    bit_count = int(round((stop - START) / UI)) + 4
    sent = prbs_bits(bit_count)
    data_levels = [int(bit) for bit in sent]
    bits_file = env["dir"] / "sent.bits"
    bits_file.write_text(sent + "\n")

    reference = float(values["midswing_v"])
    aperture = float(values["slicer_aperture_s"])
    cpu = run_side_by_side(env, [
        ("lane", lane_deck(env, data_levels, code, prbs_toggles, prbs_stop, LANE_SAVES, "lane.dat",
                           reference)),
        ("lane_skips", lane_deck(env, data_levels, code, latency_toggles, latency_stop, LANE_SAVES,
                                 "lane_skips.dat", reference)),
    ])
    vdd = env["vdd"]

    # PRBS run: errors, eye, energy and the trained alignment
    time, column = lane_columns(env, "lane")
    seen = slips_seen(time, column, vdd, prbs_toggles)
    figure("skips_applied", len(prbs_toggles))
    figure("skips_seen", len(seen))
    if len(seen) != len(prbs_toggles):
        raise BenchError(f"{len(prbs_toggles)} skips applied but {len(seen)} seen on ck2s")
    if len(seen) and seen[-1] > COMPARE_FROM - SLIP_SETTLE:
        raise BenchError(f"the last slip came at {seen[-1] * 1e9:.1f} ns, too close to the compared bits")
    compare_prbs(env, time, column, prbs_stop)
    eye = eye_and_energy(env, time, column, prbs_stop, aperture)
    start = pad_start(time, column, data_levels)
    figure("pad_delay_ps", (start - START) * 1e12)
    record = env["dir"] / "strobes_prbs.txt"
    strobe_record(time, column, vdd, seen, REPLAY_FROM, record)
    aligned = lane_words(env, parameter_file, record, bits_file, start, code,
                         "--swap", str(trained["swap"]), "--half", str(trained["half"]),
                         "--parity", str(trained["word_clk_parity"]), "--slips", str(slips),
                         "--framing", str(FRAMING))
    figure("aligned_words", aligned["aligned_words"])
    figure("replayed_words", aligned["replayed_words"])

    # latency run: all 16 alignments replayed through the logic's word register
    time, column = lane_columns(env, "lane_skips")
    seen = slips_seen(time, column, vdd, latency_toggles)
    if len(seen) != len(latency_toggles):
        raise BenchError(f"{len(latency_toggles)} skips applied but {len(seen)} seen on ck2s")
    record = env["dir"] / "strobes_skips.txt"
    strobe_record(time, column, vdd, seen, LATENCY_FROM, record)
    latency = lane_words(env, parameter_file, record, bits_file, pad_start(time, column, data_levels), code,
                         "--settle", str(LATENCY_SETTLE_WORDS))
    figure("alignments", latency["alignments"])
    figure("latency_ns", latency["latency_ns"])

    # model against transistors at this corner
    figure("eye_height_error_pct", error_pct(trained["eye_height_mv"], eye["eye_height_mv"]))
    figure("eye_width_error_pct", error_pct(trained["eye_width_ui"], eye["eye_width_ui"]))

    simulated_bits = (prbs_stop + latency_stop - 2 * START) / UI
    total_cpu = sum(cpu.values())
    figure("lane_cpu_s", total_cpu)
    figure("cpu_s_per_bit", total_cpu / simulated_bits)


# energy, one lane split by block and eight lanes on one clock path

# eight whole words from 12 ns on: the whole PRBS7 period, and whole periods of ck, ck2s and ck4
ENERGY_FROM = 12e-9
ENERGY_WINDOW = 128 * UI
ENERGY_STOP = ENERGY_FROM + ENERGY_WINDOW + 1e-9
# the split misses only the static code bus of tx_slice
ENERGY_AGREEMENT = 1e-3
LANES = 8

# every instance of the two slices by energy group; the energy deck takes copies of the slices with
# each group's supply behind a zero-volt source, so that no other deck sees a changed netlist. The
# terminations' gates are on their line's driver group, and draw nothing.
ENERGY_GROUPS = {
    "tx_slice": {"xdata": "data_driver", "xclock": "clock_driver"},
    "rx_slice": {
        "xterm_d": "data_driver", "xterm_c": "clock_driver", "xvref": "vref_div", "xclkrx": "clk_rx",
        "xcode": "deskew_clk_buf", "xdeskew": "deskew_clk_buf", "xclkbuf": "deskew_clk_buf",
        "xsa_even": "slicers", "xsr_even": "slicers", "xrt_even": "slicers", "xsa_odd": "slicers",
        "xsr_odd": "slicers",
        "xdiv2": "dividers", "xskip": "dividers", "xck2buf": "dividers", "xdiv4": "dividers",
        "xdm_even": "tree", "xdm_odd": "tree", "xdm_ea": "tree", "xdm_oa": "tree", "xdm_eb": "tree",
        "xdm_ob": "tree",
    },
}
SLICE_INSTANCES = {"tx_slice": "xtx", "rx_slice": "xrx"}
# termination's ground, sensed for the power that each line leaves in it
TERMINATIONS = {"xterm_d": ("data", "pad_d"), "xterm_c": ("clock", "pad_c")}
SUPPLIES = ("vdd_tx", "vddq_tx", "vdd_rx", "vddq_rx")


def split_slice(cell, text):
    """The text of a slice with each energy group's vdd and vddq behind a zero-volt source, and the
    sources as (vector name, group, rail)."""
    text = re.sub(r"\n\+", " ", text)
    groups = ENERGY_GROUPS[cell]
    lines = text.splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I))
        last = next(index for index, line in enumerate(lines) if index > first and re.match(r"\.ends\b", line, re.I))
    except StopIteration:
        raise BenchError(f"no subcircuit {cell} to split") from None

    found, sources, unplaced = set(), {}, []
    for index in range(first + 1, last):
        tokens = lines[index].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        name = tokens[0].lower()
        rails = [node for node in tokens[1:] if node in ("vdd", "vddq")]
        if not name.startswith("x"):
            if rails:
                unplaced.append(name)
            continue
        if name not in groups:
            unplaced.append(name)
            continue
        found.add(name)
        group = groups[name]
        nodes = []
        for node in tokens[1:-1]:
            if node in ("vdd", "vddq"):
                sources[(group, node)] = f"vsense_{group}_{node}"
                node = f"{node}_{group}"
            elif node == "vss" and name in TERMINATIONS:
                node = f"vss_term_{TERMINATIONS[name][0]}"
            nodes.append(node)
        lines[index] = " ".join([tokens[0], *nodes, tokens[-1]])
    missing = sorted(set(groups) - found)
    if unplaced or missing:
        raise BenchError(f"the energy split does not match {cell}: "
                         + ", ".join([f"{name} is in no group" for name in unplaced] +
                                     [f"{name} is missing" for name in missing]))

    added = ["* energy split"]
    added += [f"{source} {rail} {rail}_{group} 0" for (group, rail), source in sources.items()]
    added += [f"vsense_term_{line} vss_term_{line} vss 0" for name, (line, _) in TERMINATIONS.items()
              if name in groups]
    instance = SLICE_INSTANCES[cell]
    vectors = [(f"v.{instance}.{source}", group, rail) for (group, rail), source in sources.items()]
    return "\n".join(lines[:last] + added + lines[last:]) + "\n", vectors


def energy_deck(env, data_levels, code, stop, reference):
    """The lane deck on split copies of the slices; returns the deck and the saved vectors."""
    vectors = []
    copies = {}
    for cell in ENERGY_GROUPS:
        text, cell_vectors = split_slice(cell, (ROOT / "spice" / f"{cell}.sp").read_text())
        copies[cell] = env["dir"] / f"energy_{cell}.sp"
        copies[cell].write_text(text)
        vectors += cell_vectors
    saves = ([f"i({name})" for name in SUPPLIES] + [f"i({vector})" for vector, _, _ in vectors] +
             [f"i(v.xrx.vsense_term_{line})" for line, _ in TERMINATIONS.values()] +
             [f"v({pad})" for _, pad in TERMINATIONS.values()])
    deck = lane_deck(env, data_levels, code, (), stop, saves, "energy.dat", reference)
    for cell, path in copies.items():
        original = f".include {ROOT / 'spice' / (cell + '.sp')}\n"
        if deck.count(original) != 1:
            raise BenchError(f"the lane deck does not include spice/{cell}.sp once")
        deck = deck.replace(original, f".include {path}\n")
    return deck, saves, vectors


# the spine: a wire on each shared clock from the clock lane past eight lanes at 100 um pitch, and
# in every lane one clk_buf stage on each wire that drives that lane's own clock pins
SPINE_LENGTH = 800e-6
SPINE_STUB = 50e-6
# met3 0.3 um wide between grounded neighbours 0.4 um away, from the extraction section of the
# kit's Magic technology file: 12.37 aF/um2 of area, 40.99 aF/um of fringe and 74 aF/um of
# sidewall on each edge
WIRE_F_PER_M = (0.3 * 12.37 + 2 * 40.99 + 2 * 74.0) * 1e-18 / 1e-6
SPINE_WINDOW = (4e-9, 12e-9)
PIN_WINDOW = (2e-9, 6e-9)
# each net: period, and the pins a lane hangs on its stage's in-phase and complement outputs
SPINE_NETS = {
    "ck": (2 * UI, {"ck": ("strongarm",), "ckb": ("strongarm", "dlatch")}),
    "ck2s": (4 * UI, {"ck": ("demux12", "demux12")}),
    "ck4": (8 * UI, {"ck": ("demux12",) * 4}),
}
PIN_CELLS = {
    "strongarm": "xpin_strongarm inp inn ck_strongarm sp sn vdd 0 strongarm\nxpin_sr sp sn sq sqb vdd 0 sr_latch",
    "dlatch": "xpin_dlatch 0 ck_dlatch lq lqb vdd 0 dlatch",
    "demux12": "xpin_demux12 0 ck_demux12 dq0 dq1 vdd 0 demux12",
    "clk_buf": "xpin_clk_buf ck_clk_buf bo bob vdd 0 clk_buf",
}


def window_mean(time, wave, start, stop):
    """Mean of a wave from start to stop, the ends interpolated."""
    inside = (time > start) & (time < stop)
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 10:
        raise BenchError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave)
    return integral(points, values) / (stop - start)


def energy_code(env, parameter_file):
    """The deskew code that training finds, from the model's lane case (its log apart from the margin's)."""
    result = subprocess.run([tool("robslip_link"), "--params", str(parameter_file), "--case", "lane",
                             "--offset", str(FRAMING)], capture_output=True, text=True)
    (env["dir"] / "energy_model.log").write_text(result.stdout + result.stderr)
    values = printed_values(result.stdout, ("up", "deskew_code"))
    if result.returncode != 0 or values.get("up") != 1 or "deskew_code" not in values:
        raise BenchError("the model's lane case gave no trained code for the energy run")
    return int(values["deskew_code"])


def lane_powers(env, parameter_file, code):
    """Mean power of each group and supply over the window, in W, from a short lane transient."""
    stop = ENERGY_STOP
    bit_count = int(round((stop - START) / UI)) + 4
    data_levels = [int(bit) for bit in prbs_bits(bit_count)]
    reference = float(params.read_parameters(parameter_file)["midswing_v"])
    deck, saves, vectors = energy_deck(env, data_levels, code, stop, reference)
    _, cpu = run_ngspice(env, "energy", deck)
    data = run_in_columns(read_columns(env["dir"] / "energy.dat", len(saves) + 1))
    time = data[:, 0]
    column = {saved: data[:, index + 1] for index, saved in enumerate(saves)}
    start, end = ENERGY_FROM, ENERGY_FROM + ENERGY_WINDOW

    def mean(name):
        return window_mean(time, column[name], start, end)

    rail = {"vdd": env["vdd"], "vddq": env["vddq"]}
    supplies = {name: -rail[name.split("_")[0]] * mean(f"i({name})") for name in SUPPLIES}
    groups = {}
    for vector, group, supply in vectors:
        groups[group] = groups.get(group, 0.0) + rail[supply] * mean(f"i({vector})")
    terminations = {line: window_mean(time, column[f"v({pad})"] * column[f"i(v.xrx.vsense_term_{line})"], start, end)
                    for line, pad in TERMINATIONS.values()}
    if min(groups.values()) <= 0 or min(terminations.values()) <= 0:
        raise BenchError("a group of the energy split draws no power: " +
                         ", ".join(f"{name} {value * 1e3:.4g} mW" for name, value in {**groups, **terminations}.items()))
    return {"groups": groups, "supplies": supplies, "terminations": terminations, "cpu": cpu, "code": code}


def clock_pins(env):
    """Switched capacitance of each clock pin, the charge it takes over whole periods of a 1 GHz clock."""
    lines = [f"robslip clock pins at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             "vdd vdd 0 {vdd}", "vinp inp 0 {vddq/4+0.02}", "vinn inn 0 {vddq/4}",
             f"vclock ck 0 pulse(0 {{vdd}} 1n {SOURCE_EDGE:.3g} {SOURCE_EDGE:.3g} {UI - SOURCE_EDGE:.4g} {2 * UI:.4g})"]
    for cell, instance in PIN_CELLS.items():
        lines += [f"vpin_{cell} ck ck_{cell} 0", instance]
    saves = " ".join(f"i(vpin_{cell})" for cell in PIN_CELLS)
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"save {saves}",
              f"tran 5p {PIN_WINDOW[1] + 0.1e-9:.4g}", f"wrdata clock_pins.dat {saves}", "quit", ".endc", ".end"]
    _, cpu = run_ngspice(env, "clock_pins", "\n".join(lines) + "\n")
    data = read_columns(env["dir"] / "clock_pins.dat", len(PIN_CELLS) + 1)
    pins = {cell: switched_capacitance(data[:, 0], data[:, index + 1], PIN_WINDOW, 2 * UI, env["vdd"])
            for index, cell in enumerate(PIN_CELLS)}
    return pins, cpu


def switched_capacitance(time, current, window, period, vdd):
    """Charge that a clock pin takes on each edge over whole periods of the window, over vdd."""
    periods = (window[1] - window[0]) / period
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise BenchError(f"the window holds {periods:.3g} clock periods, not a whole number")
    charge = window_mean(time, np.abs(current), *window) * (window[1] - window[0])
    return charge / (2 * round(periods) * vdd)


def spine_loads(pins):
    """Per spine net: the wire with its eight stage inputs, and each lane's load on each output."""
    stub = SPINE_STUB * WIRE_F_PER_M
    loads = {}
    for net, (_, outputs) in SPINE_NETS.items():
        lane = {output: stub + sum(pins[cell] for cell in cells) for output, cells in outputs.items()}
        loads[net] = {"wire": SPINE_LENGTH * WIRE_F_PER_M, "inputs": LANES * pins["clk_buf"], "lane": lane}
    return loads


def spine_power(env, loads):
    """Power of the spine's stages and wires, each net from a clk_buf stage of its own, in W."""
    lines = [f"robslip clock spine at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for net, (period, _) in SPINE_NETS.items():
        load = loads[net]
        lines += [f"vspine_{net} vdd_{net} 0 {{vdd}}",
                  f"vsource_{net} source_{net} 0 pulse(0 {{vdd}} 1n {SOURCE_EDGE:.3g} {SOURCE_EDGE:.3g} "
                  f"{period / 2 - SOURCE_EDGE:.4g} {period:.4g})",
                  f"xroot_{net} source_{net} spine_{net} root_{net}_b vdd_{net} 0 clk_buf",
                  f"cwire_{net} spine_{net} 0 {load['wire']:.4g}"]
        for lane in range(LANES):
            lines.append(f"xlane{lane}_{net} spine_{net} lane{lane}_{net} lane{lane}_{net}_b vdd_{net} 0 clk_buf")
            for output, farads in load["lane"].items():
                node = f"lane{lane}_{net}" + ("_b" if output == "ckb" else "")
                lines.append(f"cload{lane}_{net}_{output} {node} 0 {farads:.4g}")
    saves = " ".join(f"i(vspine_{net})" for net in SPINE_NETS)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "option klu", f"save {saves}",
              f"tran 10p {SPINE_WINDOW[1] + 0.1e-9:.4g}", f"wrdata clock_spine.dat {saves}", "quit", ".endc", ".end"]
    _, cpu = run_ngspice(env, "clock_spine", "\n".join(lines) + "\n")
    data = read_columns(env["dir"] / "clock_spine.dat", len(SPINE_NETS) + 1)
    power = {net: -env["vdd"] * window_mean(data[:, 0], data[:, index + 1], *SPINE_WINDOW)
             for index, net in enumerate(SPINE_NETS)}
    return power, cpu


def energy_estimate(env, parameter_file):
    """The lane's power split by block, and eight lanes on one clock path with the spine; returns the
    lines and figures to print, so that a run beside the margin does not mix its output."""
    code = energy_code(env, parameter_file)
    lane_run = lane_powers(env, parameter_file, code)
    pins, pin_cpu = clock_pins(env)
    loads = spine_loads(pins)
    spine, spine_cpu = spine_power(env, loads)
    return {**lane_run, "pins": pins, "loads": loads, "spine": spine, "spine_cpu": spine_cpu + pin_cpu}


SHARED_GROUPS = ("clock_driver", "clk_rx", "deskew_clk_buf", "dividers", "vref_div")
LANE_GROUPS = ("data_driver", "slicers", "tree")


def eight_lane_power(groups, spine):
    """The shared groups once, each lane's groups eight times, and the spine; every group is needed."""
    missing = sorted(set(SHARED_GROUPS + LANE_GROUPS) - set(groups))
    extra = sorted(set(groups) - set(SHARED_GROUPS + LANE_GROUPS))
    if missing or extra:
        raise BenchError("the energy split's groups do not match the eight-lane count: "
                         + ", ".join(missing + extra))
    shared = sum(groups[name] for name in SHARED_GROUPS)
    lane = sum(groups[name] for name in LANE_GROUPS)
    return shared, lane, shared + LANES * lane + spine


def energy_report(env, estimate):
    groups, supplies, terminations = estimate["groups"], estimate["supplies"], estimate["terminations"]
    say(f"energy run: PRBS7 through the lane at deskew code {estimate['code']}, the driver's default code "
        f"and no skip, averaged over {ENERGY_WINDOW / UI:.0f} UI from {ENERGY_FROM * 1e9:.0f} ns")
    say("deskew_clk_buf holds code_latch, whose code and word_clk are static in the run; each driver's vddq "
        "power holds what its swing leaves in the trace and the termination")
    for name, value in groups.items():
        figure(f"power_{name}_mw", value * 1e3)
    for name, value in terminations.items():
        figure(f"power_{name}_termination_mw", value * 1e3)

    split = sum(groups.values())
    total = sum(supplies.values())
    figure("energy_one_lane_pj_per_bit", split * UI * 1e12)
    figure("energy_one_lane_supplies_pj_per_bit", total * UI * 1e12)
    if abs(split - total) > ENERGY_AGREEMENT * total:
        raise BenchError(f"the energy split gives {split * 1e3:.4f} mW against {total * 1e3:.4f} mW from the supplies")

    pins, loads, spine = estimate["pins"], estimate["loads"], estimate["spine"]
    say("clock pins, switched capacitance from the kit's devices over whole periods at 1 GHz:")
    for cell, farads in pins.items():
        figure(f"clock_pin_{cell}_ff", farads * 1e15)
    say(f"spine wire of met3, an estimate, {SPINE_LENGTH * 1e6:.0f} um a net and {SPINE_STUB * 1e6:.0f} um "
        "to each lane's pins:")
    figure("spine_wire_ff_per_um", WIRE_F_PER_M * 1e9)
    switched = 0.0
    for net, load in loads.items():
        lane = sum(load["lane"].values())
        net_total = load["wire"] + load["inputs"] + LANES * lane
        switched += net_total
        say(f"spine {net}: wire {load['wire'] * 1e15:.0f} fF and eight stage inputs {load['inputs'] * 1e15:.0f} fF, "
            "each stage driving " + " and ".join(f"{farads * 1e15:.1f} fF on {output}"
                                                 for output, farads in load["lane"].items()) +
            f", {spine[net] * 1e3:.3f} mW")
        figure(f"spine_load_{net}_ff", net_total * 1e15)
    figure("spine_load_pf", switched * 1e12)
    figure("power_spine_mw", sum(spine.values()) * 1e3)

    shared, lane, eight = eight_lane_power(groups, sum(spine.values()))
    say(f"eight lanes: the clock path and vref_div once ({shared * 1e3:.3f} mW), each lane's driver, "
        f"slicers and tree eight times ({lane * 1e3:.3f} mW each) and the spine; the spine's own first "
        "stages stand beside the single lane's clock drivers, which are still counted, so the estimate errs high")
    figure("power_eight_lanes_mw", eight * 1e3)
    figure("energy_eight_lanes_pj_per_bit", eight * UI / LANES * 1e12)
    figure("energy_cpu_s", estimate["cpu"])
    figure("energy_spine_cpu_s", estimate["spine_cpu"])


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "lane"):
        print("usage: lane.py blocks|lane", file=sys.stderr)
        return 2
    try:
        env = environment()
        if sys.argv[1] == "blocks":
            blocks(env)
        else:
            # the blocks bench holds the committed file to its fresh measurement (params_change)
            parameter_file = committed_parameters(env)
            if not parameter_file.is_file():
                raise BenchError(f"{parameter_file.relative_to(ROOT)} is missing")
            say(f"model parameters read from {parameter_file.relative_to(ROOT)}")
            lane(env, parameter_file)
    except (BenchError, params.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
