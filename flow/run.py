#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CORES = min(4, os.cpu_count() or 1)
# the product's lane count
LANES = 8
HANDSHAKES = ("override_sync", "status_sync", "pattern_sync")

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True, **options)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n{tail}")


def route(work):
    flow_home = environment("FLOW_HOME")
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", f"LANES={LANES}", "route"]
    run(command, work.parent / "orfs.log")
    results = work / "results" / "sky130hd" / "robslip_logic" / "base"
    if not (results / "5_route.odb").is_file():
        raise FlowError(f"{results / '5_route.odb'} is missing after routing")
    return results


def route_violations(work):
    metrics = work / "logs" / "sky130hd" / "robslip_logic" / "base" / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    values = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in values:
        raise FlowError(f"{metrics} has no {key}")
    return int(values[key])


def time_corner(folder, results, corner, liberty):
    flow_home = environment("FLOW_HOME")
    environment_vars = dict(os.environ,
                            TIMING_CORNER=corner,
                            TIMING_LIBERTY=str(liberty),
                            TIMING_SDC=str(FLOW / "robslip_logic.sdc"),
                            TIMING_DIR=str(folder),
                            TIMING_WORD_BITS=str(16 * LANES),
                            TIMING_HANDSHAKES=" ".join(HANDSHAKES),
                            RESULTS_DIR=str(results),
                            RCX_RULES=str(flow_home / "platforms" / "sky130hd" / "rcx_patterns.rules"))
    log = folder / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], log,
        env=environment_vars, cwd=folder)
    found = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    wanted = [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns", f"unconstrained_endpoints_{corner}",
              f"max_delay_ends_{corner}", f"clock_insertion_{corner}_ns", f"dly_spread_{corner}_ps",
              f"derate_late_{corner}_pct", f"derate_early_{corner}_pct", f"handshake_flops_{corner}",
              f"dly_latest_{corner}_ns", f"word_clk_fall_{corner}_ns", "clock_period_ns", "cells",
              "core_area_um2"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise FlowError(f"{log} lacks {', '.join(missing)}")
    return found


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
        folder.mkdir(parents=True, exist_ok=True)
        work = folder / "orfs"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir()
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        liberty_dir = environment("PDK_ROOT") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
        for name in CORNERS.values():
            if not (liberty_dir / name).is_file():
                raise FlowError(f"{liberty_dir / name} is missing")

        results = route(work)
        violations = route_violations(work)
        timing = {}
        for corner, name in CORNERS.items():
            timing.update(time_corner(folder, results, corner, liberty_dir / name))

        # every routed handshake data flop must end a maximum-delay path
        for corner in CORNERS:
            ends = int(timing[f"max_delay_ends_{corner}"])
            flops = int(timing[f"handshake_flops_{corner}"])
            if flops == 0:
                raise FlowError(f"no routed handshake data flop found at {corner}")
            if ends != flops:
                raise FlowError(f"{ends} maximum-delay path ends at {corner} for {flops} routed handshake data flops")

        for corner in CORNERS:
            figure(f"setup_slack_{corner}_ns", f"{timing[f'setup_slack_{corner}_ns']:.3f}")
            figure(f"hold_slack_{corner}_ns", f"{timing[f'hold_slack_{corner}_ns']:.3f}")
        figure("route_violations", violations)
        derates = [timing[f"derate_{side}_{corner}_pct"] for side in ("late", "early") for corner in CORNERS]
        figure("derate_pct", f"{min(derates):.2f}")
        figure("clock_period_ns", f"{timing['clock_period_ns']:.3f}")
        figure("unconstrained_endpoints", max(int(timing[f"unconstrained_endpoints_{corner}"])
                                              for corner in CORNERS))
        figure("max_delay_ends", int(timing["max_delay_ends_slow"]))
        figure("handshake_flops", int(timing["handshake_flops_slow"]))
        figure("cells", int(timing["cells"]))
        figure("core_area_um2", f"{timing['core_area_um2']:.0f}")
        for corner in CORNERS:
            figure(f"clock_insertion_{corner}_ns", f"{timing[f'clock_insertion_{corner}_ns']:.3f}")
        for corner in CORNERS:
            figure(f"dly_spread_{corner}_ps", f"{timing[f'dly_spread_{corner}_ps']:.1f}")
        # dly's latest arrival and the word_clk port's earliest fall, both
        # from the clk_hw edge that raises word_clk
        for corner in CORNERS:
            figure(f"dly_latest_{corner}_ns", f"{timing[f'dly_latest_{corner}_ns']:.3f}")
            figure(f"word_clk_fall_{corner}_ns", f"{timing[f'word_clk_fall_{corner}_ns']:.3f}")
            figure(f"dly_before_fall_{corner}_ns",
                   f"{timing[f'word_clk_fall_{corner}_ns'] - timing[f'dly_latest_{corner}_ns']:.3f}")
    except (FlowError, OSError, ValueError, KeyError) as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
