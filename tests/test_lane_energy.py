import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402


def test_window_mean_interpolates_the_ends():
    time = np.linspace(0.0, 1.0, 101)
    assert lane.window_mean(time, time, 0.25, 0.75) == pytest.approx(0.5, rel=1e-9)
    assert lane.window_mean(time, time, 0.0, 0.5) == pytest.approx(0.25, rel=1e-9)
    assert lane.window_mean(time, time, 0.505, 0.905) == pytest.approx(0.705, rel=1e-9)


def test_window_mean_fails_outside_the_run():
    time = np.linspace(0.0, 1.0, 101)
    with pytest.raises(lane.BenchError):
        lane.window_mean(time, time, 0.5, 1.2)
    with pytest.raises(lane.BenchError):
        lane.window_mean(time, time, 0.5, 0.52)


def edge_charges(charge, period, periods, step=1e-12, width=50e-12):
    """A pin current that takes `charge` on each rising edge and gives it back on each falling edge."""
    time = np.arange(0.0, periods * period + step / 2, step)
    current = np.zeros(time.shape)
    for start in np.arange(periods) * period:
        for edge, sign in ((start + 0.2 * period, +1), (start + 0.7 * period, -1)):
            inside = (time >= edge) & (time < edge + width)
            current[inside] += sign * charge / width
    return time, current


def test_switched_capacitance_of_a_known_pin():
    vdd = 1.8
    time, current = edge_charges(20e-15 * vdd, 1e-9, 6)
    assert lane.switched_capacitance(time, current, (1e-9, 5e-9), 1e-9, vdd) == pytest.approx(20e-15, rel=0.01)
    time, current = edge_charges(45e-15 * vdd, 2e-9, 4)
    assert lane.switched_capacitance(time, current, (2e-9, 6e-9), 2e-9, vdd) == pytest.approx(45e-15, rel=0.01)


def test_switched_capacitance_needs_whole_periods():
    time, current = edge_charges(1e-15, 1e-9, 6)
    with pytest.raises(lane.BenchError):
        lane.switched_capacitance(time, current, (1e-9, 4.5e-9), 1e-9, 1.8)


GROUPS = {"data_driver": 2.0, "clock_driver": 3.0, "clk_rx": 5.0, "deskew_clk_buf": 7.0, "dividers": 11.0,
          "vref_div": 13.0, "slicers": 17.0, "tree": 19.0}


def test_eight_lanes_count_the_clock_path_once():
    shared, each, eight = lane.eight_lane_power(GROUPS, 23.0)
    assert shared == 39.0
    assert each == 38.0
    assert eight == 39.0 + 8 * 38.0 + 23.0


def test_eight_lanes_tell_the_data_driver_from_the_clock_driver():
    swapped = dict(GROUPS, data_driver=3.0, clock_driver=2.0)
    assert lane.eight_lane_power(swapped, 0.0)[2] == lane.eight_lane_power(GROUPS, 0.0)[2] + 7.0


def test_eight_lanes_fail_on_a_missing_or_unknown_group():
    missing = {name: value for name, value in GROUPS.items() if name != "tree"}
    with pytest.raises(lane.BenchError):
        lane.eight_lane_power(missing, 0.0)
    with pytest.raises(lane.BenchError):
        lane.eight_lane_power(dict(GROUPS, spare=1.0), 0.0)


def estimate(supplies_total):
    groups = {name: value * 1e-3 for name, value in GROUPS.items()}
    loads = {"ck": {"wire": 100e-15, "inputs": 60e-15, "lane": {"ck": 50e-15, "ckb": 55e-15}}}
    return {"groups": groups, "supplies": {"vdd_tx": supplies_total * 1e-3}, "code": 51, "cpu": 300.0,
            "terminations": {"data": 0.5e-3, "clock": 0.45e-3}, "pins": {"strongarm": 39e-15},
            "loads": loads, "spine": {"ck": 23e-3}, "spine_cpu": 20.0}


def printed(text, name):
    values = lane.printed_values(text, (name,))
    assert name in values, text
    return values[name]


def test_energy_report_per_bit_at_one_and_eight_lanes(capsys):
    lane.energy_report({}, estimate(sum(GROUPS.values())))
    text = capsys.readouterr().out
    assert printed(text, "energy_one_lane_pj_per_bit") == pytest.approx(77e-3 * lane.UI * 1e12)
    assert printed(text, "energy_eight_lanes_pj_per_bit") == pytest.approx(366e-3 * lane.UI / 8 * 1e12)
    assert printed(text, "spine_load_ck_ff") == pytest.approx(100 + 60 + 8 * 105)


def test_energy_report_fails_when_the_split_misses_the_supplies(capsys):
    with pytest.raises(lane.BenchError):
        lane.energy_report({}, estimate(sum(GROUPS.values()) * 1.01))


def slice_text(cell):
    return (lane.ROOT / "spice" / f"{cell}.sp").read_text()


def test_split_slices_put_every_supply_behind_a_source():
    groups = set()
    for cell in lane.ENERGY_GROUPS:
        text, vectors = lane.split_slice(cell, slice_text(cell))
        body = text[text.index(f".subckt {cell}"):]
        body = body[body.index("\n"):]
        instances = [line.split() for line in body.splitlines() if line.startswith("x")]
        assert instances and all("vdd" not in nodes and "vddq" not in nodes for nodes in instances)
        for vector, group, rail in vectors:
            name = vector.split(".")[-1]
            assert f"{name} {rail} {rail}_{group} 0" in text
            groups.add(group)
    assert groups == set(lane.SHARED_GROUPS + lane.LANE_GROUPS)
    rx_text, _ = lane.split_slice("rx_slice", slice_text("rx_slice"))
    assert "xterm_d pad_d vdd_data_driver vss_term_data rx_term" in rx_text
    assert "vsense_term_clock vss_term_clock vss 0" in rx_text


def test_split_slice_fails_on_a_block_in_no_group_or_a_missing_one():
    text = slice_text("rx_slice")
    with pytest.raises(lane.BenchError, match="xextra is in no group"):
        lane.split_slice("rx_slice", text.replace(".ends rx_slice", "xextra ck q vdd vss clk_buf\n.ends rx_slice"))
    with pytest.raises(lane.BenchError, match="cextra is in no group"):
        lane.split_slice("rx_slice", text.replace(".ends rx_slice", "cextra vdd vss 1p\n.ends rx_slice"))
    with pytest.raises(lane.BenchError, match="xdm_ob is missing"):
        lane.split_slice("rx_slice", text.replace("xdm_ob ob ck4 q3 q7 vdd vss demux12\n", ""))
    with pytest.raises(lane.BenchError):
        lane.split_slice("rx_slice", "* nothing here\n")
