#!/usr/bin/env python3
"""robslip lane and block benches, run by signoff at one corner.

    python3 benches/lane.py blocks    block simulations
    python3 benches/lane.py lane      block simulations, then the whole transistor lane
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

UI = 0.5e-9
CLOCK_PERIOD = 2 * UI
SOURCE_EDGE = 40e-12
START = 1e-9
CODES = 128

# skp toggles while the lane settles, one in each direction
SKIP_TIMES = (12e-9, 24e-9)
COMPARE_FROM = 44e-9
PRBS_BITS_MIN = 254
FLUSH = 4e-9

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


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def say(text):
    print(text, flush=True)


def tool(name):
    path = MODEL_BIN / name
    if not path.is_file():
        raise BenchError(f"{path} is not built (make model)")
    return str(path)


def measure(name, *arguments):
    result = subprocess.run([tool(name), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{name} failed: " + result.stderr.strip())
    return {key: float(value)
            for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE)}


# ngspice

ERROR_PATTERN = re.compile(r"(?i)(^error|\berror:|fatal|aborted|timestep too small|"
                           r"singular matrix|could not find|unknown subckt|no such vector)",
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


def stated_nodes(cell):
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    found = re.search(r"state nodes for \.ic:\s*([\w ]+)", text)
    if not found:
        raise BenchError(f"spice/{cell}.sp states no nodes for .ic")
    return found.group(1).split()


def start_state():
    lines = []
    for instance, (cell, levels) in START_STATES.items():
        if sorted(stated_nodes(cell)) != sorted(levels):
            raise BenchError(f"the state nodes of {cell} changed")
        for node, level in levels.items():
            value = "{vdd}" if level else "0"
            lines.append(f".ic v({instance}.{node})={value}")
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


def pwl(levels, vdd):
    """Bit levels at UI spacing from START, 40 ps edges centred on each boundary."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            middle = START + index * UI
            points.append((middle - SOURCE_EDGE / 2, levels[index - 1] * vdd))
            points.append((middle + SOURCE_EDGE / 2, levels[index] * vdd))
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def static_sources(names, levels):
    lines = []
    for name, level in zip(names, levels):
        value = "{vdd}" if level else "0"
        lines.append(f"v{name} {name}_src 0 {value}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def lane_deck(env, data_levels, code, skip_times, stop, saves, datafile):
    clock_levels = [index % 2 for index in range(len(data_levels))]
    en_names = [f"en{bit}" for bit in range(8)]
    dly_names = [f"dly{bit}" for bit in range(7)]
    code_levels = [(code >> bit) & 1 for bit in range(7)]

    skp_points = [(0.0, 0.0)]
    level = 0.0
    for when in skip_times:
        skp_points.append((when - SOURCE_EDGE / 2, level))
        level = env["vdd"] - level
        skp_points.append((when + SOURCE_EDGE / 2, level))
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
vckin ckin_src 0 pwl({pwl(clock_levels, env['vdd'])})
rckin ckin_src ckin 50

* driver code and deskew code, static
{static_sources(en_names, driver_code())}
{static_sources(dly_names, code_levels)}

* skip control from the logic
vskp skp_src 0 pwl({skp})
rskp skp_src skp 200

xtx din ckin en0 en1 en2 en3 en4 en5 en6 en7 tx_d tx_c vddq_tx vdd_tx 0 tx_slice
xchannel tx_d tx_c pad_d pad_c 0 package_pair
xrx pad_d pad_c dly0 dly1 dly2 dly3 dly4 dly5 dly6 skp
+ q0 q1 q2 q3 q4 q5 q6 q7 ck4 vddq_rx vdd_rx 0 rx_slice

{start_state()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save {' '.join(saves)}
tran 20p {stop:.4e}
wrdata {datafile} {' '.join(saves)}
quit
.endc
.end
"""


# deskew code from the clock path at this corner

def clock_to_data_phase(env, code, name):
    """Mean phase of the slicer clock's rising edge after a data crossing, in s."""
    levels = [index % 2 for index in range(60)]
    stop = START + 58 * UI
    saves = ["v(pad_d)", "v(xrx.vref)", "v(xrx.ck)"]
    text = lane_deck(env, levels, code, (), stop, saves, f"{name}.dat")
    _, cpu = run_ngspice(env, name, text)
    data = read_columns(env["dir"] / f"{name}.dat", 4)
    time = data[:, 0]
    keep = time > stop - 10e-9
    data_cross = np.concatenate([crossings(time[keep], data[keep, 1] - data[keep, 2], 0.0, +1),
                                 crossings(time[keep], data[keep, 1] - data[keep, 2], 0.0, -1)])
    clock_rise = crossings(time[keep], data[keep, 3], env["vdd"] / 2, +1)
    if len(data_cross) < 8 or len(clock_rise) < 4:
        raise BenchError(f"{name}: the clock path or data path did not toggle")
    reference = np.sort(data_cross)[0]
    phases = np.mod(clock_rise - reference, UI)
    phase = np.angle(np.mean(np.exp(2j * np.pi * phases / UI))) / (2 * np.pi) * UI
    return np.mod(phase, UI), cpu


def choose_code(first, code_delays):
    """The code nearest mid-range whose added delay puts the rising clock at mid-UI."""
    added = code_delays - code_delays[0]
    best = None
    for turns in range(0, 12):
        wanted = np.mod(UI / 2 - first, UI) + turns * UI
        if wanted > added[-1] + UI / 4:
            break
        code = int(np.argmin(np.abs(added - wanted)))
        if abs(added[code] - wanted) > UI / 8:
            continue
        if best is None or abs(code - CODES // 2) < abs(best - CODES // 2):
            best = code
    if best is None:
        raise BenchError("no deskew code places the sample at mid-UI")
    return best


# block simulations

def run_block_deck(env, relative, figures):
    path = ROOT / relative
    if not path.is_file():
        raise BenchError(f"{relative} is missing")
    lines = path.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    text = f"{lines[0]}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
    text += ".param vdd={} vddq={}\n".format(env["vdd"], env["vddq"])
    text += body + "\n"
    name = path.stem
    output, _ = run_ngspice(env, name, text)
    values = {"output": output}
    for wanted in figures:
        found = re.findall(rf"^{wanted}\s*=\s*(\S+)", output, re.MULTILINE)
        if not found:
            raise BenchError(f"{relative} printed no {wanted}")
        values[wanted] = float(found[-1])
    return values


def blocks(env):
    names = ("delay_step_ps", "delay_range_ps", "delay_min_ps", "code_hold_margin_ps")
    delays = run_block_deck(env, "benches/blocks/deskew_codes.sp", names)
    for name in names:
        figure(name, delays[name])
    if delays["code_hold_margin_ps"] < 0:
        raise BenchError("deskew_codes changed code before its slowest edge left the line")
    rows = re.findall(r"^code (\d+) rise (\S+) ps fall (\S+) ps", delays["output"], re.MULTILINE)
    if [int(code) for code, _, _ in rows] != list(range(CODES)):
        raise BenchError("deskew_codes did not print the delay of every code")
    delays["rising"] = np.array([float(rise) for _, rise, _ in rows]) * 1e-12
    return delays


# the lane

LANE_SAVES = (["v(pad_d)", "v(xrx.vref)", "v(ck4)", "v(xrx.ck2s)", "v(xrx.ck)"] +
              [f"v(q{bit})" for bit in range(8)] +
              ["i(vdd_tx)", "i(vddq_tx)", "i(vdd_rx)", "i(vddq_rx)"])


def analyse_lane(env, stop):
    saves = LANE_SAVES
    data = read_columns(env["dir"] / "lane.dat", len(saves) + 1)
    time = data[:, 0]
    column = {name: data[:, index + 1] for index, name in enumerate(saves)}
    vdd = env["vdd"]

    # skips seen on the skipped clock
    rises = crossings(time, column["v(xrx.ck2s)"], vdd / 2, +1)
    rises = rises[rises > SKIP_TIMES[0] - CLOCK_PERIOD]
    stretched = int(np.sum(np.diff(rises) > 2.5 * CLOCK_PERIOD))
    figure("skips_applied", len(SKIP_TIMES))
    figure("skips_seen", stretched)
    if stretched != len(SKIP_TIMES):
        raise BenchError(f"{len(SKIP_TIMES)} skips applied but {stretched} seen on ck2s")

    # words read on the falling edge of ck4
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

    # eye at the slicer input over the same bits
    eye_file = env["dir"] / "slicer_input.dat"
    np.savetxt(eye_file, np.column_stack([time, column["v(pad_d)"] - column["v(xrx.vref)"]]),
               fmt=("%.12e", "%.6e"))
    eye_from = COMPARE_FROM - 12e-9
    eye_to = eye_from + np.floor((stop - 1e-9 - eye_from) / UI) * UI
    eye = measure("eye_measure", "--ui", f"{UI:.6e}", "--from", f"{eye_from:.6e}",
                  "--to", f"{eye_to:.6e}", str(eye_file))
    figure("eye_height_mv", eye["eye_height_mv"])
    figure("eye_width_ui", eye["eye_width_ui"])

    # where the slicers sample against the eye centre
    edges = np.concatenate([crossings(time, column["v(xrx.ck)"], vdd / 2, +1),
                            crossings(time, column["v(xrx.ck)"], vdd / 2, -1)])
    edges = edges[(edges >= eye_from) & (edges <= eye_to)]
    turns = np.exp(2j * np.pi * (edges - eye_from) / UI)
    sample_phase = np.angle(np.mean(turns)) / (2 * np.pi)
    offset = np.mod(sample_phase - eye["eye_center_ui"] + 0.5, 1.0) - 0.5
    figure("sample_offset_ui", offset)

    # energy from every supply over the compare window
    window = (time >= eye_from) & (time <= eye_to)
    supplies = {"i(vdd_tx)": vdd, "i(vddq_tx)": env["vddq"], "i(vdd_rx)": vdd,
                "i(vddq_rx)": env["vddq"]}
    total = 0.0
    for name, volts in supplies.items():
        power = -volts * integral(time[window], column[name][window]) / (eye_to - eye_from)
        figure("power_" + name[2:-1] + "_mw", power * 1e3)
        total += power
    figure("energy_pj_per_bit", total * UI * 1e12)


def lane(env, delays):
    first, cpu = clock_to_data_phase(env, 0, "deskew_code0")
    code = choose_code(first, delays["rising"])
    say(f"deskew code {code} set from transistor measurements at this corner: code 0 puts the "
        f"rising clock {first * 1e12:.0f} ps after a data crossing, and the code table of "
        "deskew_codes gives the delay to add; the logic's training loop does not exist yet")
    figure("deskew_code", code)

    words = int(np.ceil(PRBS_BITS_MIN / 8)) + 2
    stop = COMPARE_FROM + words * 8 * UI + FLUSH
    bit_count = int(round((stop - START) / UI)) + 4
    data_levels = [int(bit) for bit in prbs_bits(bit_count)]

    text = lane_deck(env, data_levels, code, SKIP_TIMES, stop, LANE_SAVES, "lane.dat")
    _, lane_cpu = run_ngspice(env, "lane", text)
    analyse_lane(env, stop)

    simulated_bits = (stop - START) / UI
    figure("lane_cpu_s", lane_cpu)
    figure("cpu_s_per_bit", lane_cpu / simulated_bits)
    figure("deskew_cpu_s", cpu)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "lane"):
        print("usage: lane.py blocks|lane", file=sys.stderr)
        return 2
    try:
        env = environment()
        delays = blocks(env)
        if sys.argv[1] == "lane":
            lane(env, delays)
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
