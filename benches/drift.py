#!/usr/bin/env python3
"""robslip clock-path drift bench, run by signoff at one corner, temperature and supply.

benches/make_drift.py runs it at every point of the drift table's grid. It writes the delays from
the clock pad to ck at the table's codes to drift_point.txt and holds them to the committed table
as the blocks bench does. No row names it, so signoff run leaves it out.
"""

import sys

import lane as bench
import params


def measure(env):
    temp = params.corner_temperature()
    vdd = env["vdd"]
    levels = params.pad_levels(bench, env)
    middle = (levels["pad_c_low"] + levels["pad_c_high"]) / 2
    runs = params.clock_run(bench, env, levels, middle, "clock", params.DRIFT_CODES, temp, vdd)

    lines = [f"# clock path from its pad, written by benches/drift.py at {env['SIGNOFF_CORNER']}",
             f"corner = {env['SIGNOFF_CORNER']}", f"temp_c = {temp:.9g}", f"vdd_v = {vdd:.9g}",
             "codes = " + " ".join(str(code) for code in params.DRIFT_CODES)]
    for kind in ("rise", "fall"):
        lines.append(f"{kind}_s = " + " ".join(params.number(run[f'pad_{kind}']) for run in runs))
    (env["dir"] / "drift_point.txt").write_text("\n".join(lines) + "\n")

    for code, run, mean in zip(params.DRIFT_CODES, runs, params.mean_delays(runs)):
        bench.say(f"code {code}: rise {run['pad_rise'] * 1e12:.1f} ps, fall {run['pad_fall'] * 1e12:.1f} ps "
                  "from the clock pad")
        bench.figure(f"delay_code{code}_ps", mean * 1e12)
    return temp, vdd, runs


def main():
    if len(sys.argv) != 1:
        print("usage: drift.py", file=sys.stderr)
        return 2
    try:
        env = bench.environment()
        temp, vdd, runs = measure(env)

        # the committed table, which a first generation lacks, so the run fails after writing its point
        path = params.drift_table_path(bench, env["SIGNOFF_CORNER"])
        figures, lines = params.drift_check(bench, path, runs, temp, vdd)
        for line in lines:
            bench.say(line)
        for figure, change in figures.items():
            bench.figure(f"{figure}_ps", change * 1e12)
    except (bench.BenchError, params.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"drift.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
