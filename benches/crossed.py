#!/usr/bin/env python3
"""Short block decks at the passive crossings and with the two dies' rails apart, outside CI.

The die crossings (ss at -40 C, ff at 105 C with both supplies low) run through
`signoff sim signoff/robslip.toml BENCH --corner slow|fast --at ...` with signoff's own model
header. --at sets the temperature, vdd and parameters such as vddq, but not the res and cap
corners, so the crossings whose passives lie opposite to the process stay here, with a header
written from the kit's library. The rails crossings stay here as well, because their deck is no
bench of the signoff configuration and gives each die its own vddq.
"""

import argparse
import csv
import math
import os
import re
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "crossed"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

CELLS = ("tx_driver", "rx_term", "vref_div", "clk_rx", "deskew_line", "clk_buf", "strongarm",
         "sr_latch", "dlatch", "dff", "demux12", "div2", "skip_sel")

# drawn cells, simulated as extracted (make crossed runs signoff extract first)
DRAWN = ("div2", "skip_sel")

# ngspice start-up, as for the project's benches
SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue",
             "set numdgt=10")

JOBS = 2
MINUTES = 20


class CrossedError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddq: float
    temp: float
    passives: str
    vddq_tx: float = None
    vddq_rx: float = None
    about: str = ""

    @property
    def rails(self):
        return self.vddq_tx is not None


def rails(process, vdd, temp, passives, vddq, label):
    """Equal rails at the corner's vddq, then the two dies at opposite ends of 0.5 V +-5%."""
    return [
        Corner(f"rails_{label}_equal", process, vdd, vddq, temp, passives, vddq, vddq,
               f"{process}, both dies at {vddq} V"),
        Corner(f"rails_{label}_tx_low", process, vdd, vddq, temp, passives, 0.475, 0.525,
               f"{process}, sending die 0.475 V, receiving die 0.525 V"),
        Corner(f"rails_{label}_tx_high", process, vdd, vddq, temp, passives, 0.525, 0.475,
               f"{process}, sending die 0.525 V, receiving die 0.475 V"),
    ]


# passives opposite to the process, and the two dies' rails apart
CROSSINGS = [
    Corner("ff_passives_high", "ff", 1.89, 0.525, -40, "high",
           about="ff, fast supplies, -40 C, res/cap high"),
    Corner("ss_passives_low", "ss", 1.71, 0.475, 105, "low",
           about="ss, slow supplies, 105 C, res/cap low"),
    *rails("tt", 1.8, 27, "typical", 0.5, "typical"),
    *rails("ss", 1.71, 105, "high", 0.475, "slow"),
    *rails("ff", 1.89, -40, "low", 0.525, "fast"),
]

# the locked corners, run only when named, to compare this runner with signoff's
LOCKED = [
    Corner("typical", "tt", 1.8, 0.5, 27, "typical", about="locked typical"),
    Corner("slow", "ss", 1.71, 0.475, 105, "high", about="locked slow"),
    Corner("fast", "ff", 1.89, 0.525, -40, "low", about="locked fast"),
]


@dataclass(frozen=True)
class Figure:
    name: str
    lower: float = None
    upper: float = None
    source: str = "info"


@dataclass(frozen=True)
class Deck:
    name: str
    path: str
    block: str
    figures: tuple
    rails: bool = False
    may_fail: tuple = ()


def row(name, lower=None, upper=None):
    return Figure(name, lower, upper, "row")


def target(name, lower=None, upper=None):
    return Figure(name, lower, upper, "target")


def info(name):
    return Figure(name)


DECKS = [
    Deck("skip", "benches/skip.sp", "div2, skip_sel",
         (row("slip_ui", 1.95, 2.05), row("min_pulse_ns", 0.4), target("ck2_skew_ps", None, 10),
          info("ck2s_delay_ps"),
          target("skips_missed", 0, 0))),
    Deck("slicer", "benches/slicer.sp", "strongarm", (row("offset_mv", -25, 25),)),
    # the last ck fall can land past the end of the run where the clock path is slow, which
    # spoils only the figure at ck
    Deck("clk_rx_duty", "benches/clk_rx_duty.sp", "clk_rx",
         (target("duty_error_pct", -2, 2), info("duty_error_ck_pct"), info("delay_ps")),
         may_fail=(("ck_fall", "duty_error_ck_pct"),)),
    Deck("deskew_codes", "benches/blocks/deskew_codes.sp", "deskew_line",
         (row("delay_step_ps", None, 30), row("delay_range_ps", 500),
          target("code_hold_margin_ps", 0), target("nonmonotonic_codes", 0, 0),
          info("delay_min_ps"))),
    Deck("deskew_carry", "benches/blocks/deskew_carry.sp", "deskew_line",
         (target("phase_loss_ps", None, 30), info("steady_phase_ps"))),
    Deck("clk_rx_check", "benches/blocks/clk_rx_check.sp", "clk_rx",
         (target("duty_error_pct", -2, 2), target("duty_error_small_pct", -2, 2),
          target("duty_error_large_pct", -2, 2), info("delay_ps"))),
    Deck("clk_buf_check", "benches/blocks/clk_buf_check.sp", "clk_buf",
         (info("skew_rise_ps"), info("skew_fall_ps"), info("duty_error_pct"), info("delay_ps"))),
    Deck("div2_check", "benches/blocks/div2_check.sp", "div2",
         (info("ck_to_q_ps"), info("q_qb_skew_ps"), info("toggle_max_ghz"))),
    Deck("slicer_check", "benches/blocks/slicer_check.sp", "strongarm, sr_latch",
         (info("wrong_decisions"), info("clk_to_q_ps_10mv"), info("kickback_mv"))),
    Deck("tree_check", "benches/blocks/tree_check.sp", "demux12, dlatch",
         (target("wrong_bits", 0, 0), info("setup_fall_ps"), info("hold_fall_ps"),
          info("setup_rise_ps"), info("hold_rise_ps"))),
    Deck("tx_driver_check", "benches/blocks/tx_driver_check.sp", "tx_driver, rx_term",
         (target("rout_ohm", 45, 55), info("rterm_ohm"), target("rout_to_rterm_pct", -10, 10),
          info("skew_ps"))),
    Deck("vref_check", "benches/blocks/vref_check.sp", "vref_div",
         (target("vref_error_mv", -5, 5), info("vref_kick_mv"))),
    Deck("rails", "benches/crossed/rails.sp", "tx_driver, rx_term, vref_div",
         (target("threshold_error_mv", -5, 5), info("mid_mv"), info("vref_mv")), rails=True),
]

# with the rails apart the budget adds 12.5 mV to the 5 mV of equal rails
RAILS_APART = Figure("threshold_error_mv", -17.5, 17.5, "budget")


def figures_for(deck, corner):
    if deck.rails and corner.vddq_tx != corner.vddq_rx:
        return tuple(RAILS_APART if figure.name == RAILS_APART.name else figure
                     for figure in deck.figures)
    return deck.figures


def applies(deck, corner):
    return deck.rails == corner.rails


# kit header

def kit_section(path, section):
    """The cards of one section of the kit's library, with whole paths and called sections written out."""
    if not path.is_file():
        raise CrossedError(f"{path} is missing")
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise CrossedError(f"{path} has no section {section}")
    for line in found.group(1).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from kit_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, kit=KIT):
    """Process from the kit's section, passives swapped in independently, then temperature and rails."""
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise CrossedError(f"{corner.name}: unknown process {corner.process}")
    if corner.passives not in ("typical", "high", "low"):
        raise CrossedError(f"{corner.name}: passives are typical, high or low")
    text = "\n".join(kit_section(kit / "sky130.lib.spice", corner.process))
    for part in ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical"):
        if part not in text:
            raise CrossedError(f"section {corner.process} of the kit names no {part}")
    if corner.passives != "typical":
        level = corner.passives
        text = text.replace("res_nom", f"res_{level}").replace("cap_nom", f"cap_{level}")
        text = text.replace("res_typical__cap_typical", f"res_{level}__cap_{level}")
    lines = [f"* {corner.name}", text, ".option seed=1", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", f".param vddq={corner.vddq:g}"]
    if corner.rails:
        lines.append(f".param vddq_tx={corner.vddq_tx:g} vddq_rx={corner.vddq_rx:g}")
    for line in text.split("\n"):
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise CrossedError(f"{corner.name}: {line.split(None, 1)[1]} is missing")
    return "\n".join(lines) + "\n"


def cells_netlist():
    parts = ["* cells of robslip, written by benches/crossed.py from spice/ and build/extracted/"]
    for cell in CELLS:
        folder = "build/extracted" if cell in DRAWN else "spice"
        path = ROOT / folder / f"{cell}.sp{'ice' if cell in DRAWN else ''}"
        if not path.is_file():
            raise CrossedError(f"{path.relative_to(ROOT)} is missing")
        parts.append(f"* {cell}\n" + path.read_text())
    return "\n".join(parts) + "\n"


def deck_text(path):
    """The deck with the header and cells after its title, and $ROOT written out."""
    if not path.is_file():
        raise CrossedError(f"{path.relative_to(ROOT)} is missing")
    lines = path.read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include header.spice\n.include cells.spice\n{body}"


# reading a run

ERRORS = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"timestep too small|singular matrix|could not find|unknown subckt|"
                    r"no such vector|undefined parameter|unable to open|"
                    r"too (few|many) parameters for subcircuit|^\s*(\w+)\s*=\s*failed\s*$|"
                    r"meas\w*\s+\w+\s+\S+.*failed")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\w+)\b.*|\.?meas\w*\s+\w+\s+(\w+)\s.*failed!?"
                            r"|(\w+)\s*=\s*failed)\s*$")


def failed_measures(log):
    return {next(name for name in match.groups() if name).lower()
            for match in FAILED_MEASURE.finditer(log)}


def problems(log, allowed=()):
    """Lines that void a run. A failed measure named in allowed is left to the caller."""
    allowed = {name.lower() for name in allowed}
    kept = [line for line in log.split("\n")
            if not ((match := FAILED_MEASURE.match(line))
                    and next(name for name in match.groups() if name).lower() in allowed)]
    return [match.group(0).strip() for match in ERRORS.finditer("\n".join(kept))]


def printed(log, name):
    """Every value printed as 'name = number'; a value that is no number is an error."""
    values = []
    for text in re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)", log):
        if not NUMBER.fullmatch(text):
            raise CrossedError(f"{name} printed as '{text}'")
        value = float(text)
        if not math.isfinite(value):
            raise CrossedError(f"{name} printed as '{text}'")
        values.append(value)
    return values


def derived(deck, values):
    """Figures made from the printed ones."""
    if deck.name == "skip":
        applied, seen = values.get("skips_applied"), values.get("skips_seen")
        if applied and seen:
            values["skips_missed"] = [applied[-1] - seen[-1]]
    if deck.name == "tx_driver_check":
        rout, rterm = values.get("rout_ohm"), values.get("rterm_ohm")
        if rout and rterm:
            if rterm[-1] <= 0:
                raise CrossedError(f"rterm_ohm = {rterm[-1]}")
            values["rout_to_rterm_pct"] = [100 * (rout[-1] / rterm[-1] - 1)]
    return values


def margin(value, lower, upper):
    """Distance to the nearer limit, negative outside."""
    sides = []
    if lower is not None:
        sides.append(value - lower)
    if upper is not None:
        sides.append(upper - value)
    return min(sides) if sides else math.inf


def judge(figure, values):
    """The worst of every printed value: (value, margin, passed). No value fails."""
    if not values:
        raise CrossedError(f"{figure.name} was not printed")
    if figure.lower is None and figure.upper is None:
        return values[-1], None, None
    worst = min(values, key=lambda value: margin(value, figure.lower, figure.upper))
    found = margin(worst, figure.lower, figure.upper)
    return worst, found, found >= 0


def limit_text(figure):
    if figure.lower is None and figure.upper is None:
        return "none"
    if figure.lower is not None and figure.upper is not None:
        if figure.lower == figure.upper:
            text = f"= {figure.lower:g}"
        elif figure.lower == -figure.upper:
            text = f"within +-{figure.upper:g}"
        else:
            text = f"{figure.lower:g} to {figure.upper:g}"
    elif figure.lower is not None:
        text = f">= {figure.lower:g}"
    else:
        text = f"<= {figure.upper:g}"
    return text + ("" if figure.source == "row" else f" ({figure.source})")


def results_of(deck, corner, log):
    """Table rows for one finished run, or CrossedError when the run is void."""
    found = problems(log, [name for name, _ in deck.may_fail])
    if found:
        raise CrossedError("; ".join(dict.fromkeys(found[:3])))
    failed = failed_measures(log)
    spoiled = {figure: name for name, figure in deck.may_fail if name.lower() in failed}
    figures = figures_for(deck, corner)
    names = {figure.name for figure in figures} | {"skips_applied", "skips_seen", "rterm_ohm"}
    values = derived(deck, {name: printed(log, name) for name in names})
    rows = []
    for figure in figures:
        if figure.name in spoiled:
            rows.append({"crossing": corner.name, "deck": deck.name, "block": deck.block,
                         "figure": figure.name, "value": None, "limit": limit_text(figure),
                         "margin": None, "result": f"void: measure {spoiled[figure.name]} failed"})
            continue
        value, distance, passed = judge(figure, values.get(figure.name, []))
        verdict = "info" if passed is None else ("pass" if passed else "FAIL")
        rows.append({"crossing": corner.name, "deck": deck.name, "block": deck.block,
                     "figure": figure.name, "value": value, "limit": limit_text(figure),
                     "margin": distance, "result": verdict})
    return rows


# running

def judge_deck(deck, corner, log_lock):
    log = BUILD / corner.name / deck.name / "run.log"
    if not log.is_file():
        raise CrossedError(f"{log.relative_to(ROOT)} is missing")
    return results_of(deck, corner, log.read_text(errors="replace")), 0.0


def run_deck(deck, corner, log_lock):
    folder = BUILD / corner.name / deck.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cells_netlist())
    (folder / "run.sp").write_text(deck_text(ROOT / deck.path))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    expired = threading.Event()

    def expire(group):
        expired.set()
        os.killpg(group, signal.SIGKILL)

    with (folder / "run.log").open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        timer = threading.Timer(MINUTES * 60, expire, (process.pid,))
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    if expired.is_set():
        raise CrossedError(f"timed out after {MINUTES} minutes")
    if process.returncode != 0:
        found = problems(text)
        raise CrossedError(f"ngspice exit {process.returncode}" + (f": {found[0]}" if found else ""))
    try:
        rows = results_of(deck, corner, text)
    except CrossedError as error:
        with log_lock:
            print(f"  {corner.name} {deck.name}: {cpu:.0f} CPU s, void ({error})", flush=True)
        raise
    with log_lock:
        print(f"  {corner.name} {deck.name}: {cpu:.0f} CPU s", flush=True)
    return rows, cpu


def failed_row(deck, corner, reason):
    return {"crossing": corner.name, "deck": deck.name, "block": deck.block, "figure": "(run)",
            "value": None, "limit": "runs", "margin": None, "result": f"ERROR: {reason}"}


def format_value(value):
    return "" if value is None else f"{value:.4g}"


def table(rows):
    heads = ("crossing", "deck", "figure", "value", "limit", "margin", "result")
    cells = [[row["crossing"], row["deck"], row["figure"], format_value(row["value"]), row["limit"],
              format_value(row["margin"]), row["result"]] for row in rows]
    widths = [max(len(head), *(len(line[index]) for line in cells)) for index, head in enumerate(heads)]
    lines = ["  ".join(head.ljust(width) for head, width in zip(heads, widths))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)) for line in cells]
    return "\n".join(line.rstrip() for line in lines)


def rail_shifts(rows):
    """Threshold error with the rails apart, less that with equal rails, at each process."""
    error = {row["crossing"]: row["value"] for row in rows
             if row["figure"] == "threshold_error_mv" and row["value"] is not None}
    shifts = {}
    for name, value in error.items():
        found = re.fullmatch(r"rails_(\w+)_(tx_low|tx_high)", name)
        if found and f"rails_{found.group(1)}_equal" in error:
            shifts[name] = value - error[f"rails_{found.group(1)}_equal"]
    return shifts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--only", nargs="+", metavar="CORNER", help="crossings, or locked corners, to run")
    parser.add_argument("--deck", nargs="+", metavar="DECK", help="decks to run")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    parser.add_argument("--judge", action="store_true", help="read the logs of an earlier run again")
    parser.add_argument("--list", action="store_true")
    options = parser.parse_args(argv)

    every = {corner.name: corner for corner in CROSSINGS + LOCKED}
    decks = {deck.name: deck for deck in DECKS}
    unknown = [name for name in (options.only or []) if name not in every]
    unknown += [name for name in (options.deck or []) if name not in decks]
    if unknown:
        parser.error("unknown: " + ", ".join(unknown))
    if options.list:
        for corner in CROSSINGS + LOCKED:
            print(f"{corner.name:24} {corner.about}")
        for deck in DECKS:
            print(f"{deck.name:24} {deck.path} ({deck.block})")
        return 0

    corners = [every[name] for name in options.only] if options.only else CROSSINGS
    chosen = [decks[name] for name in options.deck] if options.deck else DECKS
    work = [(deck, corner) for corner in corners for deck in chosen if applies(deck, corner)]
    if not work:
        parser.error("no deck applies to the corners chosen")

    BUILD.mkdir(parents=True, exist_ok=True)
    if options.judge:
        step = judge_deck
    else:
        step = run_deck
        print(f"{len(work)} runs, {options.jobs} at a time, in {BUILD.relative_to(ROOT)}", flush=True)

    lock = threading.Lock()
    rows, total = [], 0.0
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [(deck, corner, pool.submit(step, deck, corner, lock)) for deck, corner in work]
        for deck, corner, future in futures:
            try:
                found, cpu = future.result()
                rows += found
                total += cpu
            except (CrossedError, OSError) as error:
                rows.append(failed_row(deck, corner, str(error)))

    print()
    print(table(rows))
    for name, shift in rail_shifts(rows).items():
        print(f"rail_shift_mv {name} = {shift:.4g}")
    print(f"cpu_s = {total:.0f}")

    with (BUILD / "results.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    failures = [row for row in rows if row["result"] not in ("pass", "info")]
    for row in failures:
        print(f"failed: {row['crossing']} {row['deck']} ({row['block']}) {row['figure']} = "
              f"{format_value(row['value'])}, limit {row['limit']}, margin {format_value(row['margin'])}"
              if row["value"] is not None else
              f"failed: {row['crossing']} {row['deck']} ({row['block']}) {row['result']}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
