#!/usr/bin/env python3
"""Mismatch samples at one corner: the slicer's offset and the duty cycle at ck.

    python3 benches/mismatch.py --corner slow --header HEADER --cells CELLS [--out FOLDER]

The blocks bench calls samples() at its own corner, since benches share no results. Alone it runs
the same samples on a signoff corner header and a cell netlist, for a figure outside a bench.
"""

import argparse
import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# seeds 1 to 10, as signoff numbers the samples of a row
SEEDS = tuple(range(1, 11))

# the kit's mismatch switch, as signoff sets it for a sampled deck
SAMPLE_PARAMETERS = {"MC_MM_SWITCH": "1", "mismatch_factor": "1"}

# one-sided 90% bound of the sigma of 10 samples against the sample sigma, sqrt(9 / 4.168)
SIGMA_BOUND_10 = 1.47

SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue",
             "set numdgt=10")

# clk_rx_duty reads 8 periods from 25 ns. The samples start the threshold filter and the squelch's
# mean at the pad's mean and read 4 periods from 16 ns, which costs 65 s in place of 100 s at
# ss, 1.71 V, -40 C and moved the duty at ck of one sample by 0.03% of the period
DUTY_CHANGES = (
    ("tran 10p 35n", "tran 10p 24n"),
    ("let start = 25n", "let start = 16n"),
    ("let cycles = 8", "let cycles = 4"),
    ("from=25n to=33n", "from=16n to=20n"),
)

ERROR_PATTERN = re.compile(r"(?i)(^error|\berror:|fatal|aborted|timestep too small|"
                           r"singular matrix|could not find|unknown subckt|no such vector|"
                           r"source stepping failed|transient op failed)", re.MULTILINE)


class SampleError(Exception):
    pass


def sample_header(text, seed):
    """A corner header with the kit's mismatch switched on and its own seed."""
    lines = text.splitlines()
    found = set()
    kept = []
    for line in lines:
        parameter = re.match(r"^\.param\s+(\w+)\s*=", line)
        if parameter and parameter.group(1) in SAMPLE_PARAMETERS:
            name = parameter.group(1)
            found.add(name)
            kept.append(f".param {name}={SAMPLE_PARAMETERS[name]}")
        elif re.match(r"^\.option\s+seed\s*=", line):
            continue
        else:
            kept.append(line)
    if "MC_MM_SWITCH" not in found:
        raise SampleError("the corner header sets no MC_MM_SWITCH, so mismatch can't be switched on")
    for name in sorted(set(SAMPLE_PARAMETERS) - found):
        kept.insert(0, f".param {name}={SAMPLE_PARAMETERS[name]}")
    kept.append(f".option seed={seed}")
    return "\n".join(kept) + "\n"


def deck_body(relative):
    path = ROOT / relative
    if not path.is_file():
        raise SampleError(f"{relative} is missing")
    lines = path.read_text().splitlines()
    return lines[0], "\n".join(lines[1:]).replace("$ROOT", str(ROOT))


def duty_body():
    title, body = deck_body("benches/clk_rx_duty.sp")
    for old, new in DUTY_CHANGES:
        if old not in body:
            raise SampleError(f"benches/clk_rx_duty.sp no longer holds '{old}'")
        body = body.replace(old, new)

    # the threshold filter and the squelch's mean start at the pad's mean
    marker = "\n.ic v(xdiv2.m)"
    if body.count(marker) != 1:
        raise SampleError("benches/clk_rx_duty.sp sets no start state of div2")
    body = body.replace(marker, "\n.ic v(xdut.ref)=PAD_START v(xdut.mean)=PAD_START" + marker)
    return title, body


def sample_deck(title, body, header, netlist, vdd, vddq):
    # the pad's mean is about half its high level, which the driver and the termination split from vddq
    body = body.replace("PAD_START", f"{vddq / 4:.6g}")
    return f"{title}\n.include {header}\n.include {netlist}\n.param vdd={vdd} vddq={vddq}\n{body}\n"


def without_supplies(text):
    """A corner header without its vdd and vddq lines, and the two values (None where absent)."""
    supplies = dict(re.findall(r"^\.param\s+(vddq?)\s*=\s*(\S+)", text, re.MULTILINE))
    kept = "\n".join(line for line in text.splitlines() if not re.match(r"^\.param\s+vddq?\s*=", line))
    return kept + "\n", supplies.get("vdd"), supplies.get("vddq")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    found = ERROR_PATTERN.search(output)
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    if code != 0 or found:
        reason = found.group(0) if found else f"exit {code}"
        raise SampleError(f"ngspice run {name} failed ({reason}); see {log}")
    return output, cpu


def printed(output, name, run):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not values:
        raise SampleError(f"{run} printed no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        raise SampleError(f"{run} printed {name} = {values[-1]}, not a number") from None
    if not np.isfinite(value):
        raise SampleError(f"{run} printed {name} = {value}")
    return value


def statistics(values):
    """Mean, sample sigma, and the bound |mean| + 3 sigma, of at least two samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SampleError("a sigma needs two finite samples or more")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "three_sigma": 3 * sigma, "bound": abs(mean) + 3 * sigma,
            "count": int(values.size)}


def samples(folder, header_text, netlist, vdd, vddq, workers):
    """Both sets of samples in `folder`: per seed the slicer's offset (benches/slicer.sp) and the
    duty-cycle error at ck and at clk_rx's output (a lighter copy of benches/clk_rx_duty.sp)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("\n".join(SPICEINIT) + "\n")
    slicer = deck_body("benches/slicer.sp")
    duty = duty_body()

    jobs = []
    for seed in SEEDS:
        header = folder / f"sample_header_{seed}.spice"
        header.write_text(sample_header(header_text, seed))
        for kind, (title, body) in (("duty", duty), ("slicer", slicer)):
            jobs.append((kind, seed, f"sample_{kind}_{seed}",
                         sample_deck(title, body, header, netlist, vdd, vddq)))
    jobs.sort(key=lambda job: job[0] != "duty")

    # the duty runs are the long ones, so they start first
    results = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        running = {pool.submit(run_deck, folder, name, text): (kind, seed, name)
                   for kind, seed, name, text in jobs}
        for job in concurrent.futures.as_completed(running):
            kind, seed, name = running[job]
            results[(kind, seed)] = (name, *job.result())

    offsets, duty_ck, duty_out = [], [], []
    cpu = {"slicer": 0.0, "duty": 0.0}
    for seed in SEEDS:
        name, output, seconds = results[("slicer", seed)]
        offsets.append(printed(output, "offset_mv", name) * 1e-3)
        cpu["slicer"] += seconds
        name, output, seconds = results[("duty", seed)]
        duty_ck.append(printed(output, "duty_error_ck_pct", name))
        duty_out.append(printed(output, "duty_error_pct", name))
        cpu["duty"] += seconds
    return {"offset_v": offsets, "duty_ck_pct": duty_ck, "duty_out_pct": duty_out,
            "offset": statistics(offsets), "duty_ck": statistics(duty_ck), "duty_out": statistics(duty_out),
            "cpu_s": cpu}


def report(result):
    """The per-seed values and the statistics, as `name = value` figures and plain lines."""
    offset, ck, out = result["offset"], result["duty_ck"], result["duty_out"]
    lines = [
        "mismatch samples at this corner, seeds " + f"{SEEDS[0]} to {SEEDS[-1]}: slicer offset "
        + " ".join(f"{value * 1e3:.2f}" for value in result["offset_v"]) + " mV; duty at ck "
        + " ".join(f"{value:.3f}" for value in result["duty_ck_pct"]) + " %; duty at clk_rx's output "
        + " ".join(f"{value:.3f}" for value in result["duty_out_pct"]) + " %",
        f"a sigma of {offset['count']} samples may lie up to {SIGMA_BOUND_10:.2f} times below the "
        "true sigma (one-sided 90% bound)",
    ]
    figures = {
        "sampled_offset_mean_mv": offset["mean"] * 1e3,
        "sampled_offset_sigma_mv": offset["sigma"] * 1e3,
        "sampled_offset_3sigma_mv": offset["three_sigma"] * 1e3,
        "sampled_offset_bound_mv": offset["bound"] * 1e3,
        "sampled_duty_ck_mean_pct": ck["mean"],
        "sampled_duty_ck_sigma_pct": ck["sigma"],
        "sampled_duty_ck_3sigma_pct": ck["three_sigma"],
        "sampled_duty_out_mean_pct": out["mean"],
        "sampled_duty_out_sigma_pct": out["sigma"],
        "sampled_slicer_cpu_s": result["cpu_s"]["slicer"],
        "sampled_duty_cpu_s": result["cpu_s"]["duty"],
    }
    return lines, figures


def main():
    parser = argparse.ArgumentParser(description="mismatch samples of the slicer's offset and the duty cycle at ck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header", required=True, help="signoff's corner header (vdd and vddq set in it)")
    parser.add_argument("--cells", required=True, help="the cell netlist, drawn cells extracted")
    parser.add_argument("--out", help="run folder, build/mismatch/CORNER by default")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    try:
        kept, vdd, vddq = without_supplies(Path(arguments.header).read_text())
        if vdd is None or vddq is None:
            raise SampleError(f"{arguments.header} sets no vdd and vddq")
        folder = Path(arguments.out) if arguments.out else ROOT / "build" / "mismatch" / arguments.corner
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        netlist = folder / "cells.spice"
        shutil.copy(arguments.cells, netlist)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = samples(folder, kept, netlist, float(vdd), float(vddq), arguments.workers)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (SampleError, OSError, ValueError) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    lines, figures = report(result)
    print(f"corner {arguments.corner}, header {arguments.header}")
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"mismatch_cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
