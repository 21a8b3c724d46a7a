#!/usr/bin/env python3
"""Random jitter of the receive clock path, stage by stage.

    python3 benches/jitter.py [--corner typical] [--code 64] [--from RUN] [--netlist CELLS]

Under signoff (SIGNOFF_HEADER and the rest set) it works in $SIGNOFF_DIR at that corner. Alone it
writes build/jitter/CORNER_codeCODE/ with the corner header of a signoff run folder.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

UI = 0.5e-9
SOURCE_EDGE = 40e-12
CODES = 128

# edge run: the clock from the first moment, edges read in the last two clock periods. The run
# grows with the code, so that at slow and code 127 the edges read at ck left the pad 2 ns in.
FIRST_EDGE = 50e-12
EDGE_STOP_CODE0 = 6.5e-9
EDGE_STOP_CODE127 = 9e-9
EDGE_WINDOW = 2.2e-9
# 5 ps steps gave slopes within 2% of 2 ps steps (typical, code 64)
EDGE_STEP = 5e-12
# the slope is the straight line through the samples within this share of the swing of the level
SLOPE_BAND = 0.1

# noise sweep. Each stage's power takes a tail beyond the top as if its density fell as 1/f^2
# from there, and the run fails if the tails raise the total by more than the share below. The
# device models leave a flat floor of 0.2 to 0.5 nV/sqrt(Hz) above about 100 GHz, which adds a few
# percent of a stage's power a decade, so the share above 100 GHz is reported with each stage.
NOISE_START = 1e6
NOISE_STOP = 1e12
NOISE_POINTS = 20
CONVERGED_SHARE = 0.05

HELD = "1e-3"
FREE = "1e12"
CONFIGURATIONS = 3

BOLTZMANN = 1.380649e-23


class JitterError(Exception):
    pass


@dataclass
class Stage:
    name: str
    held: list
    outputs: tuple
    signs: tuple
    # sides: both outputs time each slicer clock, the worse one counts; paths: the first output
    # leads to ck, the second to ckb
    mode: str = "single"


def stages():
    """Every stage from the clock pad to ck and ckb. Each held input is paired with the node
    whose dc level it follows, its own stage's output, so that it sits at its trip point."""
    rx, line, buf = "xclkrx.", "xdeskew.", "xclkbuf."
    chain = [
        Stage("rx_pair", [("pad_c", None)], (rx + "ia", rx + "ib"), (-1, 1), "sides"),
        Stage("rx_selfbias", [(rx + "ia", rx + "ya"), (rx + "ib", rx + "yb")],
              (rx + "ya", rx + "yb"), (1, -1), "sides"),
        Stage("rx_phase", [(rx + "ya", rx + "p1"), (rx + "yb", rx + "n1")],
              (rx + "p1", rx + "n1"), (-1, 1), "sides"),
        Stage("rx_driver", [(rx + "p1", "ckr"), (rx + "n1", rx + "twin")], ("ckr",), (1,)),
        Stage("line_input", [("ckr", line + "s0")], (line + "s0",), (-1,)),
    ]
    for index in range(1, 33):
        chain.append(Stage(f"line_stage{index}", [(f"{line}s{index - 1}", f"{line}s{index}")],
                           (f"{line}s{index}",), ((-1) ** (index + 1),)))
    chain += [
        Stage("line_output", [(line + "s32", "ckd")], ("ckd",), (1,)),
        Stage("buf_split", [("ckd", buf + "inb")], (buf + "inb", buf + "b0"), (-1, 1), "paths"),
        Stage("buf_first", [(buf + "inb", buf + "a1"), (buf + "b0", buf + "b1")],
              (buf + "a1", buf + "b1"), (1, -1), "paths"),
        Stage("buf_second", [(buf + "a1", buf + "a2"), (buf + "b1", buf + "b2")],
              (buf + "a2", buf + "b2"), (-1, 1), "paths"),
        Stage("buf_output", [(buf + "a2", "ck"), (buf + "b2", "ckb")], ("ck", "ckb"), (1, -1),
              "paths"),
    ]
    return chain


# the odd slicer decides at the falling edge of ck, the even one at the falling edge of ckb,
# which the rising edge of the clock pad makes
SAMPLING_EDGES = {"ck_fall": (-1, 0), "ckb_fall": (1, 1)}


# ngspice

ERROR_PATTERN = re.compile(r"(?i)(^error|\berror:|fatal|aborted|timestep too small|"
                           r"singular matrix|could not find|unknown subckt|no such vector|"
                           r"source stepping failed|transient op failed|no convergence|"
                           r"unknown option|cannot open|is not available|without convergence)", re.MULTILINE)


def run_ngspice(directory, name, text):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    notes = directory / f"{name}.err"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ngspice's notes go to stderr and would land inside printed lines in a shared log
    with log.open("w") as stream, notes.open("w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=stream, stderr=errors)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = log.read_text(errors="replace")
    found = ERROR_PATTERN.search(output) or ERROR_PATTERN.search(notes.read_text(errors="replace"))
    if result.returncode != 0 or found:
        reason = found.group(0) if found else f"exit {result.returncode}"
        raise JitterError(f"ngspice run {name} failed ({reason}); see {log}")
    return output, cpu


def read_table(path, columns, names=None):
    """A wrdata file with its header line; every row must hold `columns` numbers."""
    if not path.is_file():
        raise JitterError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise JitterError(f"{path} holds no data")
    if names is not None and lines[0].split() != list(names):
        raise JitterError(f"{path} holds {lines[0].strip()}, not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise JitterError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise JitterError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path} holds a value that is not finite")
    return data


def printed_levels(output, wanted):
    """The op levels that the noise deck prints as `v(node) = value` after each of its
    `configuration N` lines; `wanted` maps each configuration to the nodes it must give."""
    levels = {}
    configuration = None
    for line in output.splitlines():
        marker = re.match(r"^configuration (\d+)\s*$", line)
        if marker:
            configuration = int(marker.group(1))
            levels[configuration] = {}
            continue
        found = re.match(r"^v\(([\w.]+)\)\s*=\s*(\S+)", line)
        if found and configuration is not None:
            try:
                levels[configuration][found.group(1)] = float(found.group(2))
            except ValueError:
                raise JitterError(f"{line.strip()}: not a number") from None
    for configuration, nodes in wanted.items():
        missing = [node for node in nodes if node not in levels.get(configuration, {})]
        if missing:
            raise JitterError(f"the noise run printed no level in configuration {configuration} "
                              "for " + ", ".join(missing))
    return levels


# measurements

def integrated_noise(frequency, density):
    """rms of a one-sided noise density (V/sqrt(Hz)) over the swept span, trapezoids in log f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise JitterError("a noise spectrum needs two points or more of equal length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError("the noise frequencies must be positive and rising")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise JitterError("a noise density is negative or not finite")
    power = density ** 2 * frequency
    logs = np.log(frequency)
    return float(np.sqrt(np.sum(np.diff(logs) * (power[1:] + power[:-1]) / 2)))


def tail_share(frequency, density):
    """Power that a density falling as 1/f^2 beyond the last point would add, as a share of the
    integral; small when the span has converged."""
    frequency = np.asarray(frequency, dtype=float)
    total = integrated_noise(frequency, density) ** 2
    if total <= 0:
        raise JitterError("the noise spectrum holds no power")
    return float(density[-1]) ** 2 * frequency[-1] / total


def band(spectrum, low, high):
    keep = (spectrum[:, 0] >= low * 0.999) & (spectrum[:, 0] <= high * 1.001)
    return spectrum[keep, 0], spectrum[keep, 1]


def mean_level(time, wave):
    span = time[-1] - time[0]
    if span <= 0:
        raise JitterError("no time to take a mean over")
    return float(np.sum(np.diff(time) * (wave[1:] + wave[:-1]) / 2) / span)


def edge_slopes(time, wave, level, direction, reach):
    """Slope of each crossing of `level` in `direction` (+1 rising, -1 falling), in V/s: the
    least-squares line through the samples of that edge within `reach` volts of the level."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    slopes = []
    for start in index:
        low, high = start, start + 1
        while low > 0 and abs(wave[low - 1] - level) <= reach and \
                direction * (wave[low] - wave[low - 1]) > 0:
            low -= 1
        while high < len(wave) - 1 and abs(wave[high + 1] - level) <= reach and \
                direction * (wave[high + 1] - wave[high]) > 0:
            high += 1
        span = slice(low, high + 1)
        slope = np.polyfit(time[span], wave[span], 1)[0]
        if direction * slope <= 0:
            raise JitterError("an edge has no slope in its own direction")
        slopes.append(abs(slope))
    return np.array(slopes)


def node_slopes(time, wave, level, window):
    """Mean rising and falling slopes of a node at a level, over the edges after `window`."""
    keep = time >= window
    time, wave = time[keep], wave[keep]
    swing = float(np.max(wave) - np.min(wave))
    if swing <= 0 or not (np.min(wave) < level < np.max(wave)):
        raise JitterError(f"the wave never crosses {level:.4g} V")
    result = {}
    for name, direction in (("rise", 1), ("fall", -1)):
        slopes = edge_slopes(time, wave, level, direction, SLOPE_BAND * swing)
        if slopes.size == 0:
            raise JitterError(f"no {name} edge crosses {level:.4g} V")
        result[name] = float(np.mean(slopes))
    return result


# decks

def static_sources(names, levels, supply):
    lines = []
    for name, level in zip(names, levels):
        lines.append(f"v{name} {name}_src 0 {supply if level else '0'}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def driver_code():
    text = (ROOT / "spice" / "tx_driver.sp").read_text()
    found = re.search(r"default code:\s*en7\.\.en0\s*=\s*([01]{8})", text)
    if not found:
        raise JitterError("spice/tx_driver.sp states no default code")
    return [int(bit) for bit in reversed(found.group(1))]


# clk_rx running: ck_out low, the squelch open
CLOCK_RECEIVER_STATE = {"p1": 1, "n1": 0, "hold_up": 0, "hold_down": 0, "enable": 1, "disable": 0}
DIVIDER_STATE = {"m": 0, "mb": 1, "s": 0, "sb": 1}


def stated_nodes(cell):
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    found = re.search(r"state nodes for \.ic:\s*([\w ]+)", text)
    if not found:
        raise JitterError(f"spice/{cell}.sp states no nodes for .ic")
    return found.group(1).split()


def start_state(pad_mean):
    if sorted(stated_nodes("clk_rx")) != sorted(CLOCK_RECEIVER_STATE):
        raise JitterError("the state nodes of clk_rx changed")
    lines = [f".ic v(pad_c)={pad_mean:.6g} v(xclkrx.ref)={pad_mean:.6g}"]
    lines += [f".ic v(xclkrx.{node})={'{vdd}' if level else '0'}"
              for node, level in CLOCK_RECEIVER_STATE.items()]
    lines += [f".ic v(xdiv2.{node})={'{vdd}' if level else '0'}"
              for node, level in DIVIDER_STATE.items()]
    return "\n".join(lines)


def preamble(env, title):
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT / 'spice' / 'tx_slice.sp'}
.include {ROOT / 'benches' / 'package_trace.sp'}
"""


def receive_side(code):
    """The clock path and its loads as rx_slice wires them, the code static on the line."""
    dly = [f"dly{bit}" for bit in range(7)]
    return f"""* receiving die
vdd_rx vdd_rx 0 {{vdd}}
vddq_rx vddq_rx 0 {{vddq}}
xterm_d pad_d vdd_rx 0 rx_term
xterm_c pad_c vdd_rx 0 rx_term
xvref vddq_rx vref 0 vref_div
xclkrx pad_c ckr present vdd_rx 0 clk_rx
{static_sources(dly, [(code >> bit) & 1 for bit in range(7)], '{vdd}')}
xdeskew ckr ckd {' '.join(dly)} vdd_rx 0 deskew_line
xclkbuf ckd ck ckb vdd_rx 0 clk_buf

* slicers, the retiming latch and div2 on ck and ckb
xsa_even pad_d vref ckb sep sen vdd_rx 0 strongarm
xsr_even sep sen even_l even_lb vdd_rx 0 sr_latch
xrt_even even_l ckb even evenb vdd_rx 0 dlatch
xsa_odd pad_d vref ck sop son vdd_rx 0 strongarm
xsr_odd sop son odd oddb vdd_rx 0 sr_latch
xdiv2 ck ckb ck2 ck2b vdd_rx 0 div2

* wire estimates of rx_slice, and skip_sel's inputs with their route on ck2 and ck2b
cw_pad_d pad_d 0 15f
cw_pad_c pad_c 0 10f
cw_vref vref 0 15f
cw_ckr ckr 0 5f
cw_ckd ckd 0 5f
cw_ck ck 0 20f
cw_ckb ckb 0 20f
cw_sep sep 0 2f
cw_sen sen 0 2f
cw_sop sop 0 2f
cw_son son 0 2f
cw_even_l even_l 0 3f
cw_even even 0 8f
cw_odd odd 0 8f
cload_ck2 ck2 0 22f
cload_ck2b ck2b 0 22f
"""


def all_outputs(chain):
    nodes = []
    for stage in chain:
        for node in stage.outputs:
            if node not in nodes:
                nodes.append(node)
    return nodes


def edge_stop(code):
    return EDGE_STOP_CODE0 + (EDGE_STOP_CODE127 - EDGE_STOP_CODE0) * code / (CODES - 1)


def edge_deck(env, code, pad_mean, chain):
    # the first edge rises
    points = [(0.0, 0.0)]
    level = 0.0
    for index in range(int(np.ceil(edge_stop(code) / UI)) + 1):
        when = FIRST_EDGE + index * UI
        points.append((when - SOURCE_EDGE / 2, level))
        level = env["vdd"] - level
        points.append((when + SOURCE_EDGE / 2, level))
    clock = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    saves = ["v(pad_c)"] + [f"v({node})" for node in all_outputs(chain)]
    en = [f"en{bit}" for bit in range(8)]
    return f"""{preamble(env, f"robslip clock path edges at {env['SIGNOFF_CORNER']}, code {code}")}
* transmitting die: the forwarded clock, data held low
vdd_tx vdd_tx 0 {{vdd}}
vddq_tx vddq_tx 0 {{vddq}}
vdin din_src 0 0
rdin din_src din 50
vckin ckin_src 0 pwl({clock})
rckin ckin_src ckin 50
{static_sources(en, driver_code(), '{vdd}')}
xtx din ckin {' '.join(en)} tx_d tx_c vddq_tx vdd_tx 0 tx_slice
xchannel tx_d tx_c pad_d pad_c 0 package_pair

{receive_side(code)}
{start_state(pad_mean)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* klu is kept to this run, since it breaks .noise
option klu rshunt=1e12
save {' '.join(saves)}
tran {EDGE_STEP:.3g} {edge_stop(code):.4g}
wrdata jitter_edges.dat {' '.join(saves)}
quit
.endc
.end
"""


def hold_name(stage_index, pair_index):
    return f"{stage_index}_{pair_index}"


def line_selects(netlist):
    """The three select nodes of each loaded stage of deskew_line, by stage number."""
    found = re.search(r"^\.subckt\s+deskew_line\b(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL)
    if not found:
        raise JitterError("the netlist holds no deskew_line")
    selects = {}
    for number, node_in, node_out, *select in re.findall(
            r"^xst(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+deskew_stage\s*$",
            found.group(1), re.MULTILINE):
        number = int(number)
        if (node_in, node_out) != (f"s{number - 1}", f"s{number}"):
            raise JitterError(f"deskew_line stage {number} is not wired s{number - 1} to s{number}")
        selects[number] = tuple(select)
    if sorted(selects) != list(range(1, 33)):
        raise JitterError("deskew_line does not hold loaded stages 1 to 32")
    return selects


def unit_states(selects, code):
    states = []
    for select in selects:
        if select in ("vss", "0"):
            states.append(0)
            continue
        found = re.fullmatch(r"g(\d)", select)
        if not found:
            raise JitterError(f"deskew_line select {select} is neither a code line nor vss")
        states.append((code >> int(found.group(1))) & 1)
    return tuple(states)


def shared_line_stages(netlist, code, chain):
    """Loaded stages whose own units and those of the next two stages are switched alike at this
    code see the same circuit, so each takes the spectrum of the first such stage."""
    selects = line_selects(netlist)
    positions = {stage.name: index for index, stage in enumerate(chain)}
    shared = {}
    first = {}
    for number in range(1, 33):
        key = tuple(unit_states(selects[later], code) if later in selects else later
                    for later in (number, number + 1, number + 2))
        index = positions[f"line_stage{number}"]
        if key in first:
            shared[index] = first[key]
        else:
            first[key] = index
    return shared


def noise_deck(env, code, pad_mean, chain, shared=None):
    shared = shared or {}
    holds = []
    for index, stage in enumerate(chain):
        for pair, (node, follows) in enumerate(stage.held):
            if follows is None:
                continue
            name = hold_name(index, pair)
            holds.append(f"rf_{name} {follows} f_{name} 1e9\n"
                         f"cf_{name} f_{name} 0 1\n"
                         f"eh_{name} h_{name} 0 f_{name} 0 1\n"
                         f"rh_{name} h_{name} {node} {FREE}")

    # each noise analysis leaves its total in the current plot and its spectrum in the one before
    # the termination moves with the resistor corner, so the source is scaled once to bring the
    # pad to its mean
    control = ["op", f"let level = {2 * pad_mean:.6g} * {pad_mean:.6g} / v(pad_c)",
               "alter vclock dc = $&level"]
    for configuration in range(CONFIGURATIONS):
        members = [index for index in range(len(chain)) if index % CONFIGURATIONS == configuration]
        switches = [hold_name(index, pair) for index in members
                    for pair, (_, follows) in enumerate(chain[index].held) if follows is not None]
        control.append(f"echo configuration {configuration}")
        control += [f"alter rh_{name} = {HELD}" for name in switches]
        control.append("op")
        nodes = [node for index in members for node in chain[index].outputs]
        nodes += [node for index in members for node, _ in chain[index].held]
        control += [f"print v({node})" for node in nodes]
        for index in members:
            if index in shared:
                continue
            for side, node in enumerate(chain[index].outputs):
                control.append(f"noise v({node}) vclock dec {NOISE_POINTS} {NOISE_START:.3g} "
                               f"{NOISE_STOP:.3g}")
                control.append("setplot previous")
                control.append(f"wrdata {noise_file(index, side)} onoise_spectrum")
        control += [f"alter rh_{name} = {FREE}" for name in switches]

    return f"""{preamble(env, f"robslip clock path noise at {env['SIGNOFF_CORNER']}, code {code}")}
* both lines rest through 50 ohm at the far end, the clock line at its running mean
vdata data_src 0 0
rdata data_src far_d 50
vclock clock_src 0 dc {2 * pad_mean:.6g} ac 1
rclock clock_src far_c 50
xchannel far_d far_c pad_d pad_c 0 package_pair

{receive_side(code)}
* the squelch open, as while a clock runs
vdisable xclkrx.disable 0 0

* holds: each is a noiseless source at the dc level of the node it follows, through {HELD} ohm
* while its stage is measured and {FREE} ohm otherwise
{chr(10).join(holds)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* klu gives wrong .noise results, so the sparse solver runs here
option sparse rshunt=1e12
{chr(10).join(control)}
quit
.endc
.end
"""


def noise_file(stage_index, side):
    return f"jitter_noise_{stage_index}_{side}.dat"


# the combination

def stage_jitter(stage, sides):
    """One stage's jitter at each sampling edge in seconds, and the noise tail share behind it.
    Each output's noise is divided by the slope of the edge that the pad's edge makes there,
    rising or falling by the stage's sign; of two outputs that both time the slicer clock the
    worse counts. `sides` holds noise_v, slope_rise_v_per_s, slope_fall_v_per_s and tail_share
    for each output."""
    if len(sides) != len(stage.outputs):
        raise JitterError(f"{stage.name} has {len(stage.outputs)} outputs but {len(sides)} measured")
    terms, tails = {}, {}
    for edge, (pad_direction, path) in SAMPLING_EDGES.items():
        candidates = range(len(sides)) if stage.mode == "sides" else [min(path, len(sides) - 1)]
        worst, tail = 0.0, 0.0
        for side in candidates:
            direction = pad_direction * stage.signs[side]
            slope = sides[side]["slope_rise_v_per_s" if direction > 0 else "slope_fall_v_per_s"]
            if not slope > 0:
                raise JitterError(f"{stage.name} has no slope at {stage.outputs[side]}")
            if sides[side]["noise_v"] / slope >= worst:
                worst, tail = sides[side]["noise_v"] / slope, sides[side].get("tail_share", 0.0)
        terms[edge] = worst
        tails[edge] = tail
    return terms, tails


def combined_jitter(stage_terms):
    """The clock path's rms jitter at each sampling edge: the stages' noise is uncorrelated, so
    their terms add in squares."""
    if not stage_terms:
        raise JitterError("no stage to combine")
    return {edge: float(np.sqrt(sum(terms[edge] ** 2 for terms in stage_terms))) for edge in SAMPLING_EDGES}


# the measurement

def pad_mean_estimate(env):
    """The clock pad's mean before it is measured: half the high level, which the driver and the
    termination split from vddq about equally."""
    return env["vddq"] / 4


def clock_jitter(env, code):
    """Random jitter of the clock path at deskew code `code`, pad to slicer clock, in seconds."""
    if not 0 <= int(code) < CODES:
        raise JitterError(f"code {code} is out of range")
    code = int(code)
    directory = Path(env["dir"])
    directory.mkdir(parents=True, exist_ok=True)
    chain = stages()
    outputs = all_outputs(chain)

    # edges
    output, edge_cpu = run_ngspice(directory, "jitter_edges",
                                   edge_deck(env, code, pad_mean_estimate(env), chain))
    data = read_table(directory / "jitter_edges.dat", 2 + len(outputs))
    time = data[:, 0]
    stop = edge_stop(code)
    if time[-1] < stop * 0.999:
        raise JitterError("the edge run stopped early")
    window = stop - EDGE_WINDOW
    columns = {node: data[:, 2 + index] for index, node in enumerate(outputs)}
    pad = data[:, 1]
    settled = time >= stop - 2 * 2 * UI
    pad_mean = mean_level(time[settled], pad[settled])

    # noise, with the clock line's source set so that the pad rests at its mean
    shared = shared_line_stages(Path(env["SIGNOFF_NETLIST"]).read_text(), code, chain)
    output, noise_cpu = run_ngspice(directory, "jitter_noise",
                                    noise_deck(env, code, pad_mean, chain, shared))
    wanted = {configuration: [node for index, stage in enumerate(chain)
                              if index % CONFIGURATIONS == configuration for node in stage.outputs]
              for configuration in range(CONFIGURATIONS)}
    wanted[0].append("pad_c")
    levels = printed_levels(output, wanted)
    if abs(levels[0]["pad_c"] - pad_mean) > 1e-3:
        raise JitterError(f"the noise run held the pad at {levels[0]['pad_c']:.4f} V, not at its "
                          f"mean {pad_mean:.4f} V")
    if "Using KLU" in output or "Using SPARSE" not in output:
        raise JitterError("the noise run did not use the sparse solver")

    results = []
    for index, stage in enumerate(chain):
        sides = []
        for side, node in enumerate(stage.outputs):
            spectrum = read_table(directory / noise_file(shared.get(index, index), side), 2,
                                  ("frequency", "onoise_spectrum"))
            if spectrum[0, 0] > NOISE_START * 1.001 or spectrum[-1, 0] < NOISE_STOP * 0.999:
                raise JitterError(f"{noise_file(index, side)} does not span the sweep")
            frequency, density = spectrum[:, 0], spectrum[:, 1]
            share = tail_share(frequency, density)
            noise = integrated_noise(frequency, density) * np.sqrt(1 + share)
            floor = integrated_noise(*band(spectrum, 1e11, NOISE_STOP)) ** 2 / noise ** 2
            flicker = integrated_noise(*band(spectrum, NOISE_START, 1e8)) ** 2 / noise ** 2
            level = levels[index % CONFIGURATIONS][node]
            slopes = node_slopes(time, columns[node], level, window)
            sides.append({"node": node, "noise_v": noise, "level_v": level, "tail_share": share,
                          "floor_share": floor, "below_100mhz_share": flicker,
                          "spectrum_of": chain[shared.get(index, index)].name,
                          "slope_rise_v_per_s": slopes["rise"],
                          "slope_fall_v_per_s": slopes["fall"]})
        terms, tails = stage_jitter(stage, sides)
        results.append({"name": stage.name, "sides": sides, "jitter_s": terms, "tails": tails})

    totals = combined_jitter([stage["jitter_s"] for stage in results])
    worse = max(totals, key=totals.get)

    # convergence of the sweep, judged on the total
    for edge in SAMPLING_EDGES:
        bare = np.sqrt(sum(stage["jitter_s"][edge] ** 2 / (1 + stage["tails"][edge])
                           for stage in results))
        if totals[edge] > bare * (1 + CONVERGED_SHARE):
            raise JitterError(f"the noise sweep to {NOISE_STOP:.0e} Hz has not converged: the "
                              f"tails beyond it raise the {edge} jitter by "
                              f"{totals[edge] / bare - 1:.1%}")
    return {
        "clock_jitter_rms_s": totals[worse],
        "edge": worse,
        "edges_rms_s": totals,
        "stage_jitter_s": {stage["name"]: stage["jitter_s"][worse] for stage in results},
        "stages": results,
        "code": code,
        "corner": env["SIGNOFF_CORNER"],
        "pad_mean_v": pad_mean,
        "pad_level_v": levels[0]["pad_c"],
        "cpu_s": edge_cpu + noise_cpu,
        "cpu_edges_s": edge_cpu,
        "cpu_noise_s": noise_cpu,
        "decks": [str(directory / "jitter_edges.sp"), str(directory / "jitter_noise.sp")],
    }


def report(result):
    """One line for every stage and the totals, none of them in the `name = value` form."""
    lines = [f"clock path jitter at {result['corner']}, code {result['code']}: pad mean "
             f"{result['pad_mean_v'] * 1e3:.1f} mV in the edge run, {result['pad_level_v'] * 1e3:.1f} mV "
             "in the noise run"]
    for stage in result["stages"]:
        parts = []
        for side in stage["sides"]:
            copied = "" if side["spectrum_of"] == stage["name"] else \
                f", spectrum of {side['spectrum_of']}"
            parts.append(f"{side['node']} {side['noise_v'] * 1e6:.1f} uV at {side['level_v']:.3f} V "
                         f"({side['below_100mhz_share']:.0%} below 100 MHz, "
                         f"{side['floor_share']:.1%} above 100 GHz, tail "
                         f"{side['tail_share']:.1%}{copied}), rise "
                         f"{side['slope_rise_v_per_s'] * 1e-9:.2f} fall "
                         f"{side['slope_fall_v_per_s'] * 1e-9:.2f} mV/ps")
        terms = ", ".join(f"{edge} {value * 1e15:.1f} fs" for edge, value in stage["jitter_s"].items())
        lines.append(f"  {stage['name']}: {terms} ({'; '.join(parts)})")
    totals = ", ".join(f"{edge} {value * 1e15:.1f} fs" for edge, value in result["edges_rms_s"].items())
    lines.append(f"clock path jitter, rms: {totals}; the worse is {result['edge']}")
    return lines


# alone

def signoff_run(corner, source):
    """header.spice and cells.spice of a signoff run folder at this corner."""
    if source:
        folder = Path(source)
    else:
        found = sorted(ROOT.glob(f"build/signoff/**/spec/blocks/{corner}/header.spice"),
                       key=lambda path: path.stat().st_mtime)
        if not found:
            raise JitterError(f"no signoff run folder at {corner} under build/signoff "
                              f"(signoff sim signoff/robslip.toml blocks --corner {corner})")
        folder = found[-1].parent
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise JitterError(f"{path} is missing")
    return header, cells


def corner_supplies(header):
    values = dict(re.findall(r"^\.param\s+(vddq?)\s*=\s*(\S+)", header.read_text(), re.MULTILINE))
    if set(values) != {"vdd", "vddq"}:
        raise JitterError(f"{header} sets no vdd and vddq")
    return float(values["vdd"]), float(values["vddq"])


def drawn_cells(cells):
    """The cells that signoff supplies extracted, kept from its netlist; the schematic cells are
    taken from spice/ as they stand."""
    text = cells.read_text()
    kept = []
    for found in re.finditer(r"^\* (\w+), extracted.*?^\.ends \1\b.*?$", text,
                             re.MULTILINE | re.DOTALL):
        kept.append((found.group(1), found.group(0)))
    return kept


def own_netlist(cells, path):
    import tomllib
    configuration = tomllib.loads((ROOT / "signoff" / "robslip.toml").read_text())
    extracted = dict(drawn_cells(cells))
    parts = [f"* the cells of {ROOT / 'signoff' / 'robslip.toml'}"]
    for cell in configuration.get("cell", []):
        name = cell["name"]
        if "layout" in cell:
            if name not in extracted:
                raise JitterError(f"{cells} holds no extracted {name}")
            parts.append(extracted[name])
        else:
            parts.append(f"* {name}\n" + (ROOT / cell["schematic"]).read_text())
    path.write_text("\n".join(parts) + "\n")


def main():
    parser = argparse.ArgumentParser(description="random jitter of the receive clock path")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--code", type=int, default=64)
    parser.add_argument("--from", dest="source", help="a signoff run folder with header.spice "
                        "and cells.spice")
    parser.add_argument("--netlist", help="a whole cell netlist to use as it is, in place of the "
                        "extracted cells of --from and the schematic cells in spice/")
    arguments = parser.parse_args()
    try:
        if os.environ.get("SIGNOFF_DIR"):
            env = {name: os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                       "SIGNOFF_DIR", "SIGNOFF_CORNER")}
            env["vdd"] = float(os.environ["SIGNOFF_VDD"])
            env["vddq"] = float(os.environ["SIGNOFF_VDDQ"])
            env["dir"] = Path(env["SIGNOFF_DIR"])
        else:
            header, cells = signoff_run(arguments.corner, arguments.source)
            directory = ROOT / "build" / "jitter" / f"{arguments.corner}_code{arguments.code}"
            if directory.exists():
                shutil.rmtree(directory)
            directory.mkdir(parents=True)
            shutil.copy(header, directory / "header.spice")
            if arguments.netlist:
                shutil.copy(arguments.netlist, directory / "cells.spice")
            else:
                own_netlist(cells, directory / "cells.spice")
            vdd, vddq = corner_supplies(header)
            env = {"SIGNOFF_HEADER": str(directory / "header.spice"),
                   "SIGNOFF_NETLIST": str(directory / "cells.spice"),
                   "SIGNOFF_DIR": str(directory), "SIGNOFF_CORNER": arguments.corner,
                   "vdd": vdd, "vddq": vddq, "dir": directory}
        result = clock_jitter(env, arguments.code)
    except (JitterError, OSError, KeyError, ValueError) as error:
        print(f"jitter.py: {error}", file=sys.stderr)
        return 1
    for line in report(result):
        print(line, flush=True)
    print(f"clock_jitter_rms_ps = {result['clock_jitter_rms_s'] * 1e12:.6g}")
    print(f"jitter_cpu_s = {result['cpu_s']:.6g}")
    print(f"CPU of the edge run {result['cpu_edges_s']:.1f} s, of the noise run {result['cpu_noise_s']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
