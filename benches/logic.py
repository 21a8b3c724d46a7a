#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
MODEL = ROOT / "model"
LINK = MODEL / "bin" / "robslip_link"
CORNERS = ("typical", "slow", "fast")

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def rtl_files():
    listing = RTL / "files.f"
    if not listing.is_file():
        raise BenchError(f"{listing} is missing")
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    files = [RTL / name for name in names]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError("files.f names missing files: " + ", ".join(missing))
    return files


def check_model_built():
    # a binary older than the logic or the model sources would test something else
    if not LINK.is_file():
        raise BenchError(f"{LINK} is not built (make model)")
    sources = rtl_files() + list(MODEL.glob("*.cpp")) + list(MODEL.glob("*.hpp"))
    built = LINK.stat().st_mtime
    stale = [path.name for path in sources if path.stat().st_mtime > built]
    if stale:
        raise BenchError(f"{LINK} is older than {', '.join(sorted(stale))} (make model)")


def reset_test(folder):
    image = folder / "reset_test.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in rtl_files()]
        + [str(ROOT / "tb" / "reset_test.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed: " + compile_run.stderr.strip())

    # $fatal on unknown or wrong bits still prints the counts first, so the rows judge them
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    found = dict(FIGURE.findall(run.stdout))
    counts = ("reset_unknown_bits", "reset_wrong_bits", "reset_checked_bits")
    if any(name not in found for name in counts):
        raise BenchError(f"the reset test printed no counts (exit {run.returncode}); see reset_test.log")
    if (run.returncode != 0) != (int(found["reset_unknown_bits"]) + int(found["reset_wrong_bits"]) > 0):
        raise BenchError(f"the reset test exited {run.returncode} against its counts; see reset_test.log")
    return tuple(int(found[name]) for name in counts)


def training_cases(folder):
    """The eight-lane build's training testbench (tb/train_test.sv), which drives every lane's tree
    outputs from its own stream; its cases cover the shared clock path, each lane's slip, the lanes
    left out, the clock-lost flag, and the slip and half loads against word_clk."""
    build = folder / "train_test"
    compile_run = subprocess.run(
        ["verilator", "--binary", "--timing", "--assert", "--x-initial-edge", "-Wno-fatal", "-Wno-lint",
         "-Wno-style", "-GLANES=8"] + [str(path) for path in rtl_files()]
        + [str(ROOT / "tb" / "train_test.sv"), "--top-module", "train_test", "-Mdir", str(build), "-j", "2"],
        capture_output=True, text=True)
    (folder / "train_test_build.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError("the eight-lane training testbench did not build; see train_test_build.log")

    run = subprocess.run([str(build / "Vtrain_test")], capture_output=True, text=True, cwd=folder)
    (folder / "train_test.log").write_text(run.stdout + run.stderr)
    found = dict(FIGURE.findall(run.stdout))

    # an assertion in the logic stops the simulation before its totals; that is a failure of the
    # logic, counted with the cases run up to it, and not a testbench that could not run
    stopped = [line for line in (run.stdout + run.stderr).splitlines()
               if "%Error" in line and "Assertion failed" in line]
    if run.returncode != 0 and stopped and "cases" not in found:
        ran = [line for line in run.stdout.splitlines() if line.startswith("case ")]
        failed = [line for line in run.stdout.splitlines() if line.startswith("FAIL ")]
        for line in ran + failed:
            print(f"training {line}", flush=True)
        print(f"training stopped after {len(ran)} case lines by an assertion in the logic: {stopped[0]}",
              flush=True)
        return len(ran), len(failed) + 1

    if "cases" not in found or "failures" not in found:
        raise BenchError(f"the eight-lane training testbench printed no totals (exit {run.returncode})")
    failed = [line for line in run.stdout.splitlines() if line.startswith("FAIL ")]
    if len(failed) != int(found["failures"]) or (run.returncode != 0) != bool(failed):
        raise BenchError(f"the eight-lane training testbench gave {len(failed)} FAIL lines for "
                         f"{found['failures']} failures and exit {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith(("case ", "FAIL ")):
            print(f"training {line}", flush=True)
    return int(found["cases"]), len(failed)


def link_cases(folder, corner):
    parameters = ROOT / "tests" / "cases" / f"params_{corner}.txt"
    if not parameters.is_file():
        raise BenchError(f"{parameters} is missing (make params)")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run([str(LINK), "--params", str(parameters), "--cases"],
                         capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"cases_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"robslip_link --cases at {corner} could not run every case: "
                         + run.stderr.strip())

    found = dict(FIGURE.findall(run.stdout))
    if "cases" not in found or "failures" not in found:
        raise BenchError(f"robslip_link --cases at {corner} printed no totals")
    verdicts = [line for line in run.stdout.splitlines() if line.startswith(("pass ", "FAIL "))]
    if len(verdicts) != int(found["cases"]):
        raise BenchError(f"{corner}: {len(verdicts)} case lines for {found['cases']} cases")
    for line in verdicts:
        print(f"{corner} {line}", flush=True)
    failed = sum(line.startswith("FAIL ") for line in verdicts)
    if failed != int(found["failures"]):
        raise BenchError(f"{corner}: {failed} failed lines for {found['failures']} failures")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figure(f"link_cases_cpu_s_{corner}", round(cpu, 1))
    return int(found["cases"]), failed


def main():
    try:
        folder = work_folder()
        check_model_built()
        unknown, wrong, checked = reset_test(folder)

        cases = 0
        failures = 0
        for corner in CORNERS:
            ran, failed = link_cases(folder, corner)
            cases += ran
            failures += failed

        train_cases, train_failures = training_cases(folder)

        figure("cases", cases)
        figure("failures", failures)
        figure("train_cases", train_cases)
        figure("train_failures", train_failures)
        figure("reset_unknown_bits", unknown)
        figure("reset_wrong_bits", wrong)
        figure("reset_checked_bits", checked)
    except (BenchError, OSError, ValueError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
