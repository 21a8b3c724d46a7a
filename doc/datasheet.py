#!/usr/bin/env python3
"""Writes doc/datasheet.rst from the signoff run folders of one whole run (bash .ci/run)."""

import argparse
import json
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import params  # noqa: E402

CORNERS = ("typical", "slow", "fast")
UI_NS = 0.5
WORD_CLOCK_NS = 8.0
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$", re.M)


class RunError(Exception):
    pass


DRIFT_SHOWN_CODES = (0, 64, 127)


def figures(folder):
    """Every 'name = number' line of a run, each name with all its values in order."""
    for log in ("command.log", "run.log"):
        path = folder / log
        if path.is_file():
            found = {}
            for name, value in FIGURE.findall(path.read_text(errors="replace")):
                try:
                    found.setdefault(name, []).append(float(value))
                except ValueError as error:
                    raise RunError(f"{path}: {name} = {value} is not a number") from error
            return found
    raise RunError(f"{folder} holds no command.log or run.log")


class Run:
    def __init__(self, robslip, clock):
        self.spec = robslip / "spec"
        self.clock = clock
        self.cache = {}

    def crossing(self, bench, prefix):
        found = sorted(path.name for path in (self.spec / bench).glob(prefix + "*") if "sample" not in path.name)
        if len(found) != 1:
            raise RunError(f"{bench} has {len(found)} run folders named {prefix}*")
        return found[0]

    def all(self, bench, corner, name):
        key = (bench, corner)
        if key not in self.cache:
            self.cache[key] = figures(self.spec / bench / corner)
        values = self.cache[key].get(name)
        if not values:
            raise RunError(f"{bench} at {corner} printed no {name}")
        return values

    def one(self, bench, corner, name):
        return self.all(bench, corner, name)[-1]

    def samples(self, bench, name, count=10):
        values = [self.one(bench, f"typical_sample_{n}", name) for n in range(1, count + 1)]
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        return mean, sigma

    def log_value(self, bench, corner, log, name):
        text = (self.spec / bench / corner / log).read_text(errors="replace")
        found = re.findall(rf"^{name} = (\S+)", text, re.M)
        if not found:
            raise RunError(f"{bench}/{corner}/{log} printed no {name}")
        return float(found[-1])

    def clock_figures(self):
        path = self.clock / "report.json"
        if not path.is_file():
            raise RunError(f"{path} is missing")
        report = json.loads(path.read_text())
        return report


def fmt(value, digits=3):
    return f"{value:.{digits}g}"


def fixed(value, places):
    return f"{value:.{places}f}"


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        for cell in row[1:]:
            lines.append(f"     - {cell}")
    return "\n".join(lines) + "\n"


def per_corner(run, bench, name, convert=lambda v: v, form=lambda v: fmt(v)):
    return [form(convert(run.one(bench, corner, name))) for corner in CORNERS]


def performance(run):
    bits = [int(run.one("lane", c, "prbs_bits")) for c in CORNERS]
    errors = [int(run.one("lane", c, "prbs_errors")) for c in CORNERS]
    slip = {c: run.all("skip", c, "slip_ui") for c in CORNERS}
    offset_mean, offset_sigma = run.samples("slicer", "offset_mv")
    rows = [
        ["PRBS7 errors at 2 Gb/s through the package, of the bits compared"]
        + [f"{e} of {b}" for e, b in zip(errors, bits)] + ["0 at every corner", "schematic, clock extracted"],
        ["Eye height at the slicer input"] + per_corner(run, "lane", "eye_height_mv", form=lambda v: f"{v:.1f} mV")
        + ["at least 100 mV at slow", "schematic, clock extracted"],
        ["Eye width at the slicer input"] + per_corner(run, "lane", "eye_width_ui", form=lambda v: f"{v:.3f} UI")
        + ["at least 0.55 UI at slow", "schematic, clock extracted"],
        ["Deskew step, largest"] + per_corner(run, "blocks", "delay_step_ps", form=lambda v: f"{v:.1f} ps")
        + ["at most 30 ps", "schematic"],
        ["Deskew range"] + per_corner(run, "blocks", "delay_range_ps", form=lambda v: f"{v:.0f} ps")
        + ["at least 500 ps", "schematic"],
        ["Latency, pad to word register, worst of 16 alignments"]
        + per_corner(run, "lane", "latency_ns", form=lambda v: f"{v:.2f} ns")
        + ["at most 24 ns", "schematic, clock extracted, and logic"],
        ["Word alignment, worst of 16 offsets"]
        + per_corner(run, "blocks", "align_word_clocks", form=lambda v: f"{v:.0f} word clocks")
        + ["at most 64 word clocks", "model with the logic"],
        ["Energy per bit, both drivers and the clock path counted"]
        + per_corner(run, "lane", "energy_pj_per_bit", form=lambda v: f"{v:.2f} pJ")
        + ["at most 14 pJ at typical", "schematic, clock extracted"],
        ["Model eye height, error against the transistor eye"]
        + per_corner(run, "lane", "eye_height_error_pct", form=lambda v: f"{v:.1f}%")
        + ["within 20%", "model"],
        ["Model eye width, error against the transistor eye"]
        + per_corner(run, "lane", "eye_width_error_pct", form=lambda v: f"{v:.1f}%")
        + ["within 20%", "model"],
        ["Timing margin at an estimated BER of 1e-12"]
        + per_corner(run, "blocks", "timing_margin_ui", form=lambda v: f"{v:.3f} UI")
        + ["at least 0.3 UI (stretch)", "model, estimate"],
        ["Skip slip, 12 skp toggles"]
        + [f"{min(slip[c]):.4f} to {max(slip[c]):.4f} UI" for c in CORNERS]
        + ["1.95 to 2.05 UI", "extracted"],
        ["Shortest ck2s phase across skips"] + per_corner(run, "skip", "min_pulse_ns", form=lambda v: f"{v:.3f} ns")
        + ["at least 0.4 ns", "extracted"],
        ["Slicer offset, before trim (robslip has no trim), mean and 3 sigma of 10 samples at typical",
         f"{offset_mean - 3 * offset_sigma:.1f} to {offset_mean + 3 * offset_sigma:.1f} mV", "", "",
         "within 25 mV", "schematic"],
        ["Package loss at 1 GHz", f"{run.one('channel', 'typical', 'loss_db'):.2f} dB", "", "",
         "2.4 to 2.6 dB", "model of the trace"],
    ]
    return table(["Row", "Typical", "Slow", "Fast", "Limit", "Source"], rows, (30, 12, 12, 12, 16, 18))


MARGIN_COLUMNS = ("Typical", "Slow", "Fast", "ss, 1.71 V, -40 C")


def margin_folders(run):
    return [*CORNERS, run.crossing("blocks", "slow_temp_-40")]


def margin(run):
    terms = [
        ("Threshold moved by vref's error with the rails 5% apart", "vref_rails_apart_mv", "mV"),
        ("vddq noise through the divider, 10 mV peak to peak", "vddq_noise_threshold_mv", "mV"),
        ("Slicer offset over 10 mismatch samples at the corner, mean", "sampled_offset_mean_mv", "mV"),
        ("Slicer offset over the same samples, 3 sigma", "sampled_offset_3sigma_mv", "mV"),
        ("Slicer offset taken, the mean's size and 3 sigma, before trim", "slicer_offset_3sigma_mv", "mV"),
        ("Slicer resolution, taken as a band about the threshold", "slicer_resolution_mv", "mV"),
        ("Threshold shift in the worse direction: the rails, the vddq noise and the offset taken",
         "threshold_shift_mv", "mV"),
        ("Duty-cycle error at ck over 10 mismatch samples at the corner, mean", "sampled_duty_ck_mean_pct", "%"),
        ("Duty-cycle error at ck over the same samples, 3 sigma", "sampled_duty_ck_3sigma_pct", "%"),
        ("Duty-cycle mismatch taken, 3 sigma at full weight", "duty_mismatch_ps", "ps"),
        ("Clock path's vdd sensitivity at the trained code", "supply_slope_ps_per_mv", "ps/mV"),
        ("Supply-induced jitter, 20 mV peak to peak on vdd", "supply_jitter_pp_ps", "ps"),
        ("Random jitter of the clock path at the trained code, rms", "clock_jitter_rms_ps", "ps"),
        ("Far die's clock jitter as seen, 2 ps rms assumed, times the square root of 2",
         "far_die_jitter_rms_ps", "ps"),
        ("Random jitter in all, rms", "total_rj_rms_ps", "ps"),
        ("Trained deskew code", "margin_code", ""),
        ("Timing margin at 1e-12", "timing_margin_ui", "UI"),
    ]
    rows = []
    for label, name, unit in terms:
        cells = []
        for folder in margin_folders(run):
            value = run.one("blocks", folder, name)
            cells.append(f"{value:.0f}" if name == "margin_code" else f"{value:.3g} {unit}".strip())
        rows.append([label, *cells])
    return table(["Term", *MARGIN_COLUMNS], rows, (44, 14, 14, 14, 14))


def allowed_change(run):
    def log(folder):
        return (run.spec / "blocks" / folder / "command.log").read_text(errors="replace")

    def crossing(folder, name, unit, scale, places):
        value = run.one("blocks", folder, name) * scale
        ended = f"so {name} is its end" in log(folder)
        note = " (not reached)" if ended else (" (at training)" if value == 0 else "")
        return f"{value:.{places}f} {unit}" + note

    def in_range(folder, name, unit, places):
        value = run.one("blocks", folder, name)
        whole = f"so {name} is the range" in log(folder)
        note = " (the whole range)" if whole else (" (at training)" if value == 0 else "")
        return f"{value:.{places}f} {unit}" + note

    def combined(folder, name):
        return (f"{run.one('blocks', folder, f'range_combined_{name}_c'):.0f} C with "
                f"{run.one('blocks', folder, f'range_combined_{name}_mv'):.1f} mV")

    def worst(folder):
        value = run.one("blocks", folder, "range_worst_margin_ui")
        verdict = "keeps 0.3 UI" if value >= 0.3 else ("retrain" if value < 0 else "retrain for 0.3 UI")
        return f"{value:.2f} UI, {verdict}"

    folders = margin_folders(run)
    rows = [
        ["From the corner's own point: vdd change to 0.3 UI"]
        + [crossing(f, "drift_vdd_0p3ui_mv", "mV", 1, 0) for f in folders],
        ["From the corner's own point: vdd change to zero"]
        + [crossing(f, "drift_vdd_zero_mv", "mV", 1, 0) for f in folders],
        ["From the corner's own point: temperature change to 0.3 UI"]
        + [crossing(f, "drift_temp_0p3ui_c", "C", 1, 0) for f in folders],
        ["From the corner's own point: temperature change to zero"]
        + [crossing(f, "drift_temp_zero_c", "C", 1, 0) for f in folders],
        ["Supply noise on vdd, peak to peak, at which the margin falls to 0.3 UI"]
        + [crossing(f, "noise_vdd_0p3ui_mv", "mV", 1, 0) for f in folders],
        ["Trained anywhere in the range: temperature alone to 0.3 UI"]
        + [in_range(f, "range_temp_0p3ui_c", "C", 0) for f in folders],
        ["Trained anywhere in the range: temperature alone to zero"]
        + [in_range(f, "range_temp_zero_c", "C", 0) for f in folders],
        ["Trained anywhere in the range: vdd alone to 0.3 UI"]
        + [in_range(f, "range_vdd_0p3ui_mv", "mV", 1) for f in folders],
        ["Trained anywhere in the range: vdd alone to zero"]
        + [in_range(f, "range_vdd_zero_mv", "mV", 1) for f in folders],
        ["Trained anywhere in the range: both together to 0.3 UI"] + [combined(f, "0p3ui") for f in folders],
        ["Trained anywhere in the range: both together to zero"] + [combined(f, "zero") for f in folders],
        ["Least margin, trained at one point of the range and run at another"] + [worst(f) for f in folders],
    ]
    return table(["Change after training", *MARGIN_COLUMNS], rows, (44, 14, 14, 14, 14))


def drift(run, cold):
    """The committed drift tables on their grid, and the blocks bench's checks of them."""
    tables = {}
    for corner in CORNERS:
        try:
            tables[corner] = params.read_drift_table(ROOT / "tests" / "cases" / f"drift_{corner}.txt")
        except params.MeasureError as error:
            raise RunError(str(error)) from error

    def delay(corner, code, temp, vdd):
        table = tables[corner]
        return table["delays"][table["codes"].index(code)][list(table["temps"]).index(temp),
                                                            list(table["vdds"]).index(vdd)]

    def change(label, start, end):
        return [[f"{label}, code {code}"]
                + [f"{(delay(c, code, *end) - delay(c, code, *start)) * 1e12:+.0f} ps" for c in CORNERS]
                for code in DRIFT_SHOWN_CODES]

    rows = [[f"Delay from the clock pad to ck at code {code}, 27 C and 1.80 V on the corner's process"]
            + [f"{delay(c, code, 27.0, 1.80) * 1e9:.3f} ns" for c in CORNERS] for code in DRIFT_SHOWN_CODES]
    rows += change("Change from -40 C to 105 C at 1.80 V", (-40.0, 1.80), (105.0, 1.80))
    rows += change("Change from 1.71 V to 1.89 V at 27 C", (27.0, 1.71), (27.0, 1.89))
    rows.append(["Corner's own point measured again against the table, largest change (blocks)"]
                + per_corner(run, "blocks", "drift_table_change_ps", form=lambda v: f"{v:.2f} ps"))
    cold_check = run.one("blocks", cold, "drift_interpolation_ps")
    rows.append([f"46 C and 1.755 V measured against the interpolation, largest difference (blocks; "
                 f"{cold_check:.2f} ps at ss, 1.71 V and -40 C)"]
                + per_corner(run, "blocks", "drift_interpolation_ps", form=lambda v: f"{v:.2f} ps"))
    return table(["Clock path drift", "Typical (tt)", "Slow (ss)", "Fast (ff)"], rows, (52, 16, 16, 16))


def lanes(run):
    rows = [
        ["Common deskew run of the eight lanes"]
        + [f"{run.one('blocks', c, 'eight_lane_common_run_codes'):.0f} codes, "
           f"{run.one('blocks', c, 'eight_lane_common_run_ps'):.0f} ps" for c in CORNERS],
        ["Run lost to the lanes' spread"] + per_corner(run, "blocks", "eight_lane_run_loss_ps",
                                                          form=lambda v: f"{v:.1f} ps"),
        ["Spread of the lanes' skews, drawn"] + per_corner(run, "blocks", "eight_lane_skew_spread_ps",
                                                               form=lambda v: f"{v:.1f} ps"),
        ["Timing margin at 1e-12, worst lane"] + per_corner(run, "blocks", "eight_lane_timing_margin_ui",
                                                               form=lambda v: f"{v:.3f} UI"),
        ["Timing margin at the widest spread the bounds allow"]
        + per_corner(run, "blocks", "eight_lane_table_margin_ui", form=lambda v: f"{v:.3f} UI"),
        ["PRBS7 decisions in error, 4096 bits a lane in the noiseless model"]
        + per_corner(run, "blocks", "eight_lane_prbs_errors", form=lambda v: f"{v:.0f}"),
        ["Word alignment around the eight-lane logic, worst of 16 offsets"]
        + per_corner(run, "blocks", "align_word_clocks", form=lambda v: f"{v:.0f} word clocks"),
        ["Latency around the eight-lane logic, worst lane and alignment"]
        + per_corner(run, "blocks", "model_latency_ns", form=lambda v: f"{v:.2f} ns"),
    ]
    return table(["Figure, model estimate", "Typical", "Slow", "Fast"], rows, (52, 16, 16, 16))


# groups of the energy split: label, figure, and how many of each eight lanes take
ENERGY_GROUPS = (
    ("Data driver and its pre-driver, vdd and vddq", "power_data_driver_mw", 8),
    ("Clock driver and its pre-driver, vdd and vddq", "power_clock_driver_mw", 1),
    ("clk_rx", "power_clk_rx_mw", 1),
    ("deskew_line, code_latch and clk_buf at the trained code", "power_deskew_clk_buf_mw", 1),
    ("div2, skip_sel, the ck2s buffer and the ck4 divider", "power_dividers_mw", 1),
    ("vref_div", "power_vref_div_mw", 1),
    ("Two slicers, their SR latches and the even retiming latch", "power_slicers_mw", 8),
    ("Tree, six demux12", "power_tree_mw", 8),
)
SPINE_NETS = ("ck", "ck2s", "ck4")
PIN_CELLS = ("strongarm", "dlatch", "demux12", "clk_buf")


def energy(run):
    corner = "typical"
    rate_gbps = 1 / UI_NS
    rows = []
    for label, name, lanes in ENERGY_GROUPS:
        power = run.one("blocks", corner, name)
        if name == "power_data_driver_mw":
            label += f" ({run.one('blocks', corner, 'power_data_termination_mw'):.2f} mW of it in the termination)"
        elif name == "power_clock_driver_mw":
            label += f" ({run.one('blocks', corner, 'power_clock_termination_mw'):.2f} mW of it in the termination)"
        places = 2 if power >= 0.1 else 4
        rows.append([label, f"{power:.{places}f} mW", f"{power / rate_gbps:.{places}f} pJ",
                     "each lane" if lanes > 1 else "once"])
    split = run.one("blocks", corner, "energy_one_lane_pj_per_bit")
    supplies = run.one("blocks", corner, "energy_one_lane_supplies_pj_per_bit")
    rows.append(["Total of the split", f"{split * rate_gbps:.2f} mW", f"{split:.2f} pJ", ""])
    rows.append(["Total from the supplies", f"{supplies * rate_gbps:.2f} mW", f"{supplies:.2f} pJ", ""])
    return table(["Block", "Power", "Energy per bit, one lane", "In eight lanes"], rows, (52, 14, 16, 18))


def lanes_energy(run):
    corner = "typical"
    rows = [
        ["Clock spine, power", f"{run.one('blocks', corner, 'power_spine_mw'):.2f} mW"],
        ["Eight lanes with the spine, power", f"{run.one('blocks', corner, 'power_eight_lanes_mw'):.1f} mW"],
        ["Eight lanes, energy per bit at 16 Gb/s",
         f"{run.one('blocks', corner, 'energy_eight_lanes_pj_per_bit'):.2f} pJ"],
    ]
    return table(["Figure, estimate from schematic power at typical", "Value"], rows, (64, 36))


def spine_terms(run):
    corner = "typical"
    nets = ", ".join(f"{run.one('blocks', corner, f'spine_load_{net}_ff') / 1000:.2f} pF on {net}"
                     for net in SPINE_NETS)
    pins = ", ".join(f"{cell} {run.one('blocks', corner, f'clock_pin_{cell}_ff'):.1f} fF" for cell in PIN_CELLS)
    return {
        "spine_load": f"{run.one('blocks', corner, 'spine_load_pf'):.2f}",
        "spine_nets": nets,
        "pins": pins,
        "wire": f"{run.one('blocks', corner, 'spine_wire_ff_per_um'):.3f}",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="build/signoff of a whole run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--wall-s", type=int, required=True)
    parser.add_argument("--template", type=Path, default=Path(__file__).with_name("datasheet.in.rst"))
    parser.add_argument("--out", type=Path, default=Path(__file__).with_name("datasheet.rst"))
    arguments = parser.parse_args()
    try:
        run = Run(arguments.build / "robslip", arguments.build / "clock")
        clock = run.clock_figures()
        area = {name: clock["figures"].get(f"{name}.area_um2") for name in ("div2", "skip_sel")}
        if None in area.values():
            raise RunError("the clock block's report gives no area for div2 or skip_sel")
        layout_checks = {name: clock.get("checks", {}).get(name, {}).get("status") for name in ("drc", "lvs")}
        if None in layout_checks.values():
            raise RunError("the clock block's report gives no drc or lvs status")
        duty_mean, duty_sigma = run.samples("clk_rx_duty", "duty_error_pct")
        cold = run.crossing("blocks", "slow_temp_-40")
        deskew = [run.one("blocks", c, "deskew_word_clocks") for c in CORNERS]
        align = [run.one("blocks", c, "align_word_clocks") for c in CORNERS]
        values = {
            "commit": arguments.commit,
            "wall_min": f"{arguments.wall_s / 60:.0f}",
            "performance": performance(run),
            "margin": margin(run),
            "allowed": allowed_change(run),
            "drift": drift(run, cold),
            "energy": energy(run),
            "lanes_energy": lanes_energy(run),
            "lane_energy": f"{run.one('lane', 'typical', 'energy_pj_per_bit'):.2f}",
            **spine_terms(run),
            "bits": ", ".join(f"{int(run.one('lane', c, 'prbs_bits'))}" for c in CORNERS),
            "latency": ", ".join(f"{run.one('lane', c, 'latency_ns'):.2f}" for c in CORNERS),
            "align": ", ".join(f"{v:.0f}" for v in align),
            "deskew": ", ".join(f"{v:.0f}" for v in deskew),
            "deskew_us": ", ".join(f"{v * WORD_CLOCK_NS / 1000:.1f}" for v in deskew),
            "retrain_us": f"{max(run.one('blocks', c, 'retrain_time_us') for c in CORNERS):.0f}",
            "idle": ", ".join(f"{run.one('clk_rx_idle', c, 'idle_current_ua'):.0f}" for c in CORNERS),
            "idle_edges": ", ".join(f"{run.one('clk_rx_idle', c, 'idle_edges'):.0f}" for c in CORNERS),
            "start": ", ".join(f"{run.one('clk_rx_idle', c, 'start_periods'):.1f}" for c in CORNERS),
            "duty": ", ".join(f"{run.one('clk_rx_duty', c, 'duty_error_pct'):.2f}" for c in CORNERS),
            "duty_3sigma": f"{duty_mean - 3 * duty_sigma:.2f}% to {duty_mean + 3 * duty_sigma:.2f}%",
            "lanes": lanes(run),
            "resolution": ", ".join(f"{run.one('blocks', c, 'slicer_resolution_mv'):.1f}" for c in CORNERS),
            "resolution_cold": f"{run.one('blocks', cold, 'slicer_resolution_mv'):.1f}",
            "margin_cold": f"{run.one('blocks', cold, 'timing_margin_ui'):.3f}",
            "margin_cold_against": ("under" if run.one("blocks", cold, "timing_margin_ui") < 0.3
                                    else "meeting"),
            "drc": "DRC clean" if layout_checks["drc"] == "pass" else "DRC not clean",
            "lvs": "LVS matched" if layout_checks["lvs"] == "pass" else "LVS not matched",
            "div2_area": f"{area['div2']:.0f}",
            "skip_sel_area": f"{area['skip_sel']:.0f}",
            "setup_slow": f"{run.one('flow', 'typical', 'setup_slack_slow_ns'):.3f}",
            "hold_slow": f"{run.one('flow', 'typical', 'hold_slack_slow_ns'):.3f}",
            "setup_fast": f"{run.one('flow', 'typical', 'setup_slack_fast_ns'):.3f}",
            "hold_fast": f"{run.one('flow', 'typical', 'hold_slack_fast_ns'):.3f}",
            "cells": f"{run.one('flow', 'typical', 'cells'):.0f}",
            "core_area": f"{run.one('flow', 'typical', 'core_area_um2'):.0f}",
            "route_violations": f"{run.one('flow', 'typical', 'route_violations'):.0f}",
            "logic_cases": f"{run.one('logic', 'typical', 'cases'):.0f}",
            "logic_failures": f"{run.one('logic', 'typical', 'failures'):.0f}",
            "reset_unknown": f"{run.one('logic', 'typical', 'reset_unknown_bits'):.0f}",
            "reset_checked": f"{run.one('logic', 'typical', 'reset_checked_bits'):.0f}",
            "reset_wrong": f"{run.one('logic', 'typical', 'reset_wrong_bits'):.0f}",
            "train_cases": f"{run.one('logic', 'typical', 'train_cases'):.0f}",
            "train_failures": f"{run.one('logic', 'typical', 'train_failures'):.0f}",
            "insertion_slow": f"{run.one('flow', 'typical', 'clock_insertion_slow_ns'):.3f}",
        }
        template = arguments.template.read_text()
        text = template.format(**values)
    except (RunError, OSError, KeyError, ValueError, statistics.StatisticsError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
