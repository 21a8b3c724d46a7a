import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
import params  # noqa: E402

UI = lane.UI
START = lane.START


def square(edges, stop, step=1e-12, edge=20e-12, high=1.0):
    """A wave toggling at the given times, starting low, with linear edges."""
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    level = 0.0
    for when in edges:
        target = high - level
        ramp = np.clip((time - when + edge / 2) / edge, 0.0, 1.0)
        wave = wave + (target - level) * ramp
        level = target
    return time, wave


def source_edges(count, start=START):
    return [start + n * UI for n in range(1, count + 1)]


# sources

def test_steps_centres_each_edge_and_skips_repeats():
    text = params.steps([(1e-9, 1.0), (1.5e-9, 1.0), (2e-9, 0.0)], 0.0, 40e-12)
    values = [float(item) for item in text[4:-1].split()]
    assert values == pytest.approx([0, 0, 0.98e-9, 0, 1.02e-9, 1, 1.98e-9, 1, 2.02e-9, 0])


def test_steps_refuses_overlapping_edges():
    with pytest.raises(params.MeasureError):
        params.steps([(1e-9, 1.0), (1.01e-9, 0.0)], 0.0, 40e-12)


def test_clock_changes_rise_on_odd_edges():
    changes = params.clock_changes(lane, START + 3 * UI, high=1.0)
    assert changes[0] == (pytest.approx(START + UI), 1.0)
    assert changes[1] == (pytest.approx(START + 2 * UI), 0.0)


def test_prbs7_matches_the_model():
    assert "".join(map(str, params.prbs7(0x7F, 16))) == "0000001000001100"
    bits = params.prbs7(1, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


# channel

def test_pulse_response_known_shape_on_different_grids():
    bit = 8
    launch = START + bit * UI
    zero_time = np.arange(0, 14e-9, 7e-12)
    pulse_time = np.arange(0, 14e-9, 3e-12)
    crosstalk = lambda t: 0.004 * np.sin(2 * np.pi * t / (2 * UI))
    shape = lambda t: 0.2 * np.exp(-((t - launch - 0.7e-9) / 0.2e-9) ** 2)
    zero = (zero_time, -0.125 + crosstalk(zero_time))
    pulse = (pulse_time, -0.125 + crosstalk(pulse_time) + shape(pulse_time))
    response, residue = params.pulse_response(lane, zero, pulse, bit)
    grid = launch + np.arange(len(response)) * params.PULSE_STEP
    assert len(response) == params.PULSE_UIS * 100 + 1
    assert np.max(np.abs(response - shape(grid))) < 2e-4
    assert np.argmax(response) * params.PULSE_STEP == pytest.approx(0.7e-9, abs=5e-12)
    assert residue < 1e-4


def test_pulse_response_fails_on_short_runs():
    time = np.arange(0, 6e-9, 5e-12)
    with pytest.raises(params.MeasureError):
        params.pulse_response(lane, (time, time * 0), (time, time * 0), 8)


def test_crosstalk_starts_at_a_rising_source_edge():
    time = np.arange(0, 20e-9, 1e-12)
    period = 2 * UI
    phase = np.mod(time - START - UI, period)
    spike = 0.01 * np.exp(-((phase - 100e-12) / 10e-12) ** 2)
    level, periodic, spread = params.crosstalk(lane, time, -0.125 + spike)
    assert np.argmax(periodic) == 20
    assert len(periodic) == 200
    assert level == pytest.approx(-0.125 + np.mean(spike), abs=2e-5)
    assert np.mean(periodic) == pytest.approx(0.0, abs=1e-9)
    assert spread < 1e-6


def test_crosstalk_fails_on_too_few_periods():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(params.MeasureError):
        params.crosstalk(lane, time, time * 0)


# clock path

def clock_stage(delay_rise, delay_fall, count, start=START):
    edges = []
    for n, when in enumerate(source_edges(count, start), start=1):
        edges.append(when + (delay_rise if n % 2 else delay_fall))
    return edges


@pytest.mark.parametrize("rise, fall", [(1.40e-9, 1.45e-9), (1.45e-9, 1.40e-9)])
def test_clock_path_delays_through_a_long_stage(rise, fall):
    count = 30
    stop = START + (count + 4) * UI
    time, pad = square(clock_stage(0.3e-9, 0.32e-9, count), stop, high=0.25)
    _, receiver = square(clock_stage(0.7e-9, 0.8e-9, count), stop)
    _, ck = square(clock_stage(0.7e-9 + rise, 0.8e-9 + fall, count), stop)
    wave = {"v(pad_c)": pad, "v(ckr)": receiver, "v(ck0)": ck}
    result = params.clock_path(lane, time, wave, 0.125, 1.0, 1, START, stop)[0]
    assert result["rise"] == pytest.approx(0.7e-9 + rise, abs=0.5e-12)
    assert result["fall"] == pytest.approx(0.8e-9 + fall, abs=0.5e-12)
    assert result["pad_rise"] == pytest.approx(0.4e-9 + rise, abs=0.5e-12)
    assert result["pad_fall"] == pytest.approx(0.48e-9 + fall, abs=0.5e-12)


def test_pad_edges_fail_on_a_missing_edge():
    edges = source_edges(12)
    del edges[4:6]
    time, pad = square([when + 0.3e-9 for when in edges], START + 9e-9)
    with pytest.raises(params.MeasureError):
        params.pad_edges(lane, time, pad, 0.5, START)


def test_settled_delays_refuse_a_creeping_clock():
    edges = {n: START + n * UI + 1e-9 + n * 1e-12 for n in range(1, 20)}
    with pytest.raises(params.MeasureError):
        params.settled_delays(lane, edges, lambda n: START + n * UI, (0, 1), 2e-12)
    steady = {n: START + n * UI + 1e-9 + (n % 2) * 5e-12 for n in range(1, 20)}
    result = params.settled_delays(lane, steady, lambda n: START + n * UI, (0, 1), 2e-12)
    assert result["rise"] == pytest.approx(1.005e-9)
    assert result["fall"] == pytest.approx(1e-9)


# the drift table

def bowl(code, temp, vdd):
    """A clock path shaped as the slow corner's at code 0, longer with the code."""
    return (1 + code / 127) * (2e-9 + 8.15e-15 * (temp - 95.0) ** 2 - 3.5e-9 * (vdd - 1.8))


def bowl_table():
    delays = np.array([[[bowl(code, temp, vdd) for vdd in params.DRIFT_VDDS] for temp in params.DRIFT_TEMPS]
                       for code in params.DRIFT_CODES])
    return {"codes": list(params.DRIFT_CODES), "temps": np.array(params.DRIFT_TEMPS),
            "vdds": np.array(params.DRIFT_VDDS), "delays": delays}


def write_table(path, table, header="# generated by a test"):
    path.write_text("\n".join([header] + params.drift_table_lines(table)) + "\n")
    return path


def test_drift_table_round_trip(tmp_path):
    table = bowl_table()
    read = params.read_drift_table(write_table(tmp_path / "drift.txt", table))
    assert read["codes"] == list(params.DRIFT_CODES)
    assert np.allclose(read["delays"], table["delays"], rtol=0, atol=1e-17)
    assert read["delays"][4, 0, 2] == pytest.approx(bowl(127, -40.0, 1.89), abs=1e-17)
    assert params.drift_table_lines(table)[0] == "drift_codes = 0 32 64 96 127"


@pytest.mark.parametrize("change", ["missing", "twice", "short", "header", "temps", "supplies", "codes",
                                    "negative", "unknown"])
def test_drift_table_errors(tmp_path, change):
    lines = params.drift_table_lines(bowl_table())
    header = "# generated by a test"
    if change == "missing":
        lines = [line for line in lines if not line.startswith("drift_delay_code64_s")]
    elif change == "twice":
        lines.append(lines[-1])
    elif change == "short":
        lines = [line.rsplit(" ", 1)[0] if line.startswith("drift_delay_code0_s") else line for line in lines]
    elif change == "header":
        header = ""
    elif change == "temps":
        lines = [("drift_temps_c = -40 27 -7 66 105" if line.startswith("drift_temps_c") else line)
                 for line in lines]
    elif change == "supplies":
        lines = [("drift_vdds_v = 1.71 1.89" if line.startswith("drift_vdds_v") else line) for line in lines]
    elif change == "codes":
        lines = [("drift_codes = 0 32 64 96 120" if line.startswith("drift_codes") else line) for line in lines]
    elif change == "negative":
        lines = [line.replace(" ", " -", 3) if line.startswith("drift_delay_code32_s") else line for line in lines]
    elif change == "unknown":
        lines.append("temp_c = 27")
    path = tmp_path / "drift.txt"
    path.write_text("\n".join(([header] if header else []) + lines) + "\n")
    with pytest.raises(params.MeasureError):
        params.read_drift_table(path)


def test_drift_table_file_missing(tmp_path):
    with pytest.raises(params.MeasureError):
        params.read_drift_table(tmp_path / "drift_typical.txt")


def test_grid_index_and_bilinear():
    table = bowl_table()
    assert params.grid_index(table, 27.0, 1.8) == (2, 1)
    assert params.grid_index(table, 105.0, 1.71) == (4, 0)
    assert params.grid_index(table, 46.0, 1.8) is None
    assert params.grid_index(table, 27.0, 1.755) is None
    at_grid = params.bilinear_delays(table, -7.0, 1.89)
    assert at_grid == pytest.approx([bowl(code, -7.0, 1.89) for code in params.DRIFT_CODES], rel=1e-12)

    # straight between 27 and 66 C, 19 and 20 C from them: a bowl of 8.15e-15 s/C^2 is missed by
    # 8.15e-15 * 19 * 20 at code 0, the supply term being straight
    missed = params.bilinear_delays(table, 46.0, 1.755)[0] - bowl(0, 46.0, 1.755)
    assert missed == pytest.approx(8.15e-15 * 19 * 20, rel=1e-6)
    with pytest.raises(params.MeasureError):
        params.bilinear_delays(table, -41.0, 1.8)
    with pytest.raises(params.MeasureError):
        params.bilinear_delays(table, 27.0, 1.9)


@pytest.mark.parametrize("periods", [0, 1, -2])
def test_period_change_takes_off_whole_periods(periods):
    change, moved = params.period_change([2.4e-9 + periods * 1e-9, 1.7e-9], [2.38e-9, 1.72e-9], 1e-9)
    assert change == pytest.approx([20e-12, -20e-12], abs=1e-18)
    assert list(moved) == [periods, 0]


def runs_at(law, temp, vdd, shift=0.0):
    """Clock runs at each table code with rise and fall 10 ps either side of the law."""
    return [{"pad_rise": law(code, temp, vdd) - 10e-12 + shift, "pad_fall": law(code, temp, vdd) + 10e-12 + shift,
             "rise": 0.0, "fall": 0.0} for code in params.DRIFT_CODES]


class ModelBench:
    """The drift bench's view of lane.py, with the model's drift_table tool, built by make model."""
    CLOCK_PERIOD = 2 * UI

    @staticmethod
    def tool(name):
        return lane.tool(name)


def test_drift_check_at_a_grid_point(tmp_path):
    path = write_table(tmp_path / "drift.txt", bowl_table())
    figures, lines = params.drift_check(ModelBench, path, runs_at(bowl, 105.0, 1.71), 105.0, 1.71)
    assert list(figures) == ["drift_table_change"] and len(lines) == 5
    assert figures["drift_table_change"] == pytest.approx(0.0, abs=1e-17)

    # one code's rising edge 8 ps late and counted a period apart is 4 ps on the mean
    runs = runs_at(bowl, 105.0, 1.71)
    runs[2]["pad_rise"] += 1e-9 + 8e-12
    figures, lines = params.drift_check(ModelBench, path, runs, 105.0, 1.71)
    assert figures["drift_table_change"] == pytest.approx(4e-12, rel=1e-6)
    assert "edges counted +1 periods apart" in lines[2]
    runs[4]["pad_fall"] -= 2e-9 + 14e-12
    figures, _ = params.drift_check(ModelBench, path, runs, 105.0, 1.71)
    assert figures["drift_table_change"] == pytest.approx(7e-12, rel=1e-6)


def test_drift_check_off_the_grid(tmp_path):
    # the model's spline follows the bowl exactly, the bilinear interpolation does not
    path = write_table(tmp_path / "drift.txt", bowl_table())
    figures, lines = params.drift_check(ModelBench, path, runs_at(bowl, 46.0, 1.755), 46.0, 1.755)
    assert list(figures) == ["drift_interpolation", "drift_bilinear"] and len(lines) == 5
    assert figures["drift_interpolation"] == pytest.approx(0.0, abs=0.01e-12)
    assert figures["drift_bilinear"] == pytest.approx(2 * 8.15e-15 * 19 * 20, rel=1e-4)

    figures, _ = params.drift_check(ModelBench, path, runs_at(bowl, 46.0, 1.755, 2.5e-12), 46.0, 1.755)
    assert figures["drift_interpolation"] == pytest.approx(2.5e-12, abs=0.01e-12)
    with pytest.raises(params.MeasureError):
        params.drift_check(ModelBench, path, runs_at(bowl, 46.0, 1.95), 46.0, 1.95)


# slicers

@pytest.mark.parametrize("even, odd", [(1.3e-3, -0.7e-3), (-0.7e-3, 1.3e-3)])
def test_ramp_offsets_known_thresholds(even, odd):
    plan, _ = params.ramp_plan(lane, 0.28e-9)
    decided = {}
    for n, (phase, x) in plan.items():
        offset = even if n % 2 else odd
        level = x if phase == "up" else -x
        decided[n] = int(level > offset)
    offsets = params.ramp_offsets(plan, decided)
    step = params.RAMP_SPAN / (params.RAMP_TIME / (4 * UI))
    assert offsets["even"] == pytest.approx(even, abs=step / 2)
    assert offsets["odd"] == pytest.approx(odd, abs=step / 2)


def test_ramp_offsets_fail_when_the_sweep_misses():
    plan, _ = params.ramp_plan(lane, 0.28e-9)
    with pytest.raises(params.MeasureError):
        params.ramp_offsets(plan, {n: 1 for n in plan})


@pytest.mark.parametrize("even, odd", [(45e-12, 55e-12), (55e-12, 45e-12)])
def test_aperture_from_a_vernier(even, odd):
    delays = {"rise": 0.25e-9, "fall": 0.27e-9}
    plan = params.vernier_plan(3)
    edges = {n: START + n * UI + (delays["rise"] if n % 2 else delays["fall"]) for n in plan}
    changes = sorted((edges[n] + plan[n], n % 2) for n in plan)
    time, pad = square([when for when, _ in changes], max(edges.values()) + 1e-9, high=0.2)
    thresholds = {"even": 0.1, "odd": 0.1}
    decided = {}
    for n in plan:
        instant = edges[n] + (even if n % 2 else odd)
        before = np.interp(instant, time, pad) > 0.1
        decided[n] = int(before)
    new_level = {n: n % 2 for n in plan}
    result = params.aperture(lane, time, pad, edges, decided, plan, thresholds, new_level)
    assert result["even"] == pytest.approx(even, abs=params.VERNIER_STEP)
    assert result["odd"] == pytest.approx(odd, abs=params.VERNIER_STEP)


def sr_outputs(time, changes, vdd=1.0, edge=40e-12):
    """q and qb of an SR latch: each (time, q level) sets both, and (time, None) sets both high."""
    q = np.zeros_like(time)
    qb = np.full_like(time, vdd)
    for when, level in changes:
        ramp = np.clip((time - when) / edge, 0.0, 1.0)
        q_target = vdd if level is None or level else 0.0
        qb_target = vdd if level is None or not level else 0.0
        q = q + (q_target - q) * ramp
        qb = qb + (qb_target - qb) * ramp
    return q, qb


def test_decision_time_to_full_outputs():
    time = np.arange(0, 2e-9, 5e-12)
    q, qb = sr_outputs(time, [(1.2e-9, 1)])
    # q reaches 90% 36 ps into its 40 ps edge, and qb falls under 10% at the same time
    assert params.decision_time(time, q, qb, 1e-9, 1.5e-9, True, 1.0) == pytest.approx(236e-12, abs=1e-13)
    assert params.decision_time(time, q, qb, 1e-9, 1.2e-9, True, 1.0) is None
    assert params.decision_time(time, q, qb, 1e-9, 1.5e-9, False, 1.0) is None
    q, qb = sr_outputs(time, [(0.5e-9, 0)])
    assert params.decision_time(time, q, qb, 1e-9, 1.5e-9, False, 1.0) == 0.0


def test_decision_time_refuses_both_set_and_half_levels():
    time = np.arange(0, 2e-9, 5e-12)
    q, qb = sr_outputs(time, [(1.1e-9, None)])
    assert params.decision_time(time, q, qb, 1e-9, 1.5e-9, True, 1.0) is None
    assert params.decision_time(time, q, qb, 1e-9, 1.5e-9, False, 1.0) is None
    q, qb = sr_outputs(time, [(1.1e-9, 1)])
    assert params.decision_time(time, 0.85 * q, qb, 1e-9, 1.5e-9, True, 1.0) is None
    # both set first, then resolved: the time counts to the end of the both-set spell
    q, qb = sr_outputs(time, [(1.1e-9, None), (1.3e-9, 1)])
    assert params.decision_time(time, q, qb, 1e-9, 1.5e-9, True, 1.0) == pytest.approx(336e-12, abs=1e-13)


def test_resolution_plan_changes_every_decision_of_each_slicer():
    plan = params.resolution_plan(lane, 3e-3)
    for parity in (0, 1):
        signs = [np.sign(plan[n]) for n in sorted(plan) if n % 2 == parity]
        assert all(a == -b for a, b in zip(signs, signs[1:]))
    assert set(np.abs(list(plan.values()))) == {3e-3}


def resolution_waves(plan, edges, slow, stop, step=5e-12):
    """SR outputs of both slicers deciding each edge's sign, the decisions in `slow` unresolved."""
    time = np.arange(0, stop, step)
    waves = {}
    for parity, (q_name, qb_name) in ((1, ("v(even_l)", "v(even_lb)")), (0, ("v(odd)", "v(oddb)"))):
        changes = []
        for n in sorted(plan):
            if n % 2 == parity and n in edges:
                changes.append((edges[n] + 0.2e-9, None if n in slow else int(plan[n] > 0)))
        waves[q_name], waves[qb_name] = sr_outputs(time, changes)
    return time, waves


@pytest.mark.parametrize("slow", [set(), {17}, {18}])
def test_resolution_decisions_each_slicer_and_sign(slow):
    plan = params.resolution_plan(lane, 3e-3)
    edges = {n: START + n * UI + 0.25e-9 for n in plan}
    time, waves = resolution_waves(plan, edges, slow, START + (max(plan) + 2) * UI)
    found = params.resolution_decisions(time, waves, edges, plan, 1.0)
    assert set(found) == {("even", "+"), ("even", "-"), ("odd", "+"), ("odd", "-")}
    for (slicer, sign), value in found.items():
        missed = [n for n in slow if (n % 2 == 1) == (slicer == "even") and (plan[n] > 0) == (sign == "+")]
        if missed:
            assert value is None
        else:
            assert value == pytest.approx(236e-12, abs=1e-13)


def test_resolution_decisions_need_enough_edges():
    plan = params.resolution_plan(lane, 3e-3)
    edges = {n: START + n * UI + 0.25e-9 for n in plan if n < 12}
    time, waves = resolution_waves(plan, edges, set(), START + (max(plan) + 2) * UI)
    with pytest.raises(params.MeasureError):
        params.resolution_decisions(time, waves, edges, plan, 1.0)


def fake_resolution(monkeypatch, threshold):
    tried = []

    def run(bench, env, levels, name, input_v):
        tried.append(input_v)
        value = 0.3e-9 if input_v >= threshold else None
        return {(slicer, sign): value for slicer in ("even", "odd") for sign in "+-"}
    monkeypatch.setattr(params, "resolution_run", run)
    return tried


@pytest.mark.parametrize("threshold", [3.37e-3, 0.05e-3, 25.55e-3])
def test_resolution_bisection_to_a_tenth_of_a_millivolt(monkeypatch, tmp_path, threshold):
    tried = fake_resolution(monkeypatch, threshold)
    resolved = params.resolution(lane, {}, {})
    assert len(tried) == params.RESOLUTION_STEPS + 1
    assert tried[0] == params.RESOLUTION_TOP
    assert threshold <= resolved["resolution"] < threshold + 0.1e-3
    params.write_resolution(tmp_path / "slicer_resolution.txt", resolved)
    rows = [line.split() for line in (tmp_path / "slicer_resolution.txt").read_text().splitlines()
            if not line.startswith("#")]
    assert len(rows) == len(tried)
    for row in rows:
        resolved_row = float(row[0]) * 1e-3 >= threshold - 1e-9
        assert row[1:] == (["300.0"] * 4 if resolved_row else ["unresolved"] * 4)


def test_resolution_fails_when_the_top_is_not_resolved(monkeypatch):
    fake_resolution(monkeypatch, 30e-3)
    with pytest.raises(params.MeasureError):
        params.resolution(lane, {}, {})


# skip

def test_skip_moves_latency_and_slip():
    toggles = [6e-9, 16e-9]
    strobes = [2.5e-9 + 4e-9 * k for k in range(4)]
    strobes += [strobes[-1] + 5e-9]
    strobes += [strobes[-1] + 4e-9, strobes[-1] + 9e-9]
    latencies, slips = params.skip_moves(lane, np.array(toggles), np.array(strobes))
    assert latencies == pytest.approx([strobes[4] - 6e-9, strobes[6] - 16e-9])
    assert slips == pytest.approx([2.0, 2.0])


def test_skip_moves_fail_on_a_missing_or_partial_move():
    strobes = np.array([2.5e-9 + 4e-9 * k for k in range(8)])
    with pytest.raises(params.MeasureError):
        params.skip_moves(lane, np.array([6e-9]), strobes)
    partial = strobes.copy()
    partial[5:] += 0.3e-9
    with pytest.raises(params.MeasureError):
        params.skip_moves(lane, np.array([6e-9]), partial)


# capture window

def test_capture_requirements_correct_for_pin_delays():
    clock_delay = 60e-12
    data_delay = 40e-12
    found = 25e-12
    lines = []
    for index, (cell, *_rest) in enumerate(params.CAPTURE_EVENTS):
        lines.append(f"capture{index} = {found + 0.5e-12:.6e} {found - 0.5e-12:.6e} 1 1")
    output = "\n".join(lines)
    source_clock = [1e-9 + k * 1e-9 for k in range(8)]
    time, ck_src = square(source_clock, 9e-9)
    _, ck = square([when + clock_delay for when in source_clock], 9e-9)
    waves = {"v(ck_src)": ck_src, "v(ck)": ck}
    for suffix, sign in (("su", -1), ("ho", +1)):
        steps = []
        for cell, clock, event_sign, before, after, _, _ in params.CAPTURE_EVENTS:
            if (cell == "setup") == (suffix == "su"):
                steps.append(params.CAPTURE_CLOCK[clock] + event_sign * found)
        steps.insert(2, params.CAPTURE_MID)
        _, data = square(steps, 9e-9)
        _, data_src = square([1e-12] + steps, 9e-9)
        _, pin = square([when + data_delay for when in steps], 9e-9)
        waves[f"v(d{suffix}_src)"] = data_src
        waves[f"v(d_{suffix})"] = pin
    needed = params.capture_requirements(lane, output, time, waves, 1.0)
    assert needed[("setup", "rise")] == pytest.approx(found + clock_delay - data_delay, abs=1e-12)
    assert needed[("hold", "fall")] == pytest.approx(found + data_delay - clock_delay, abs=1e-12)


def test_capture_requirements_fail_on_a_missing_search():
    with pytest.raises(params.MeasureError):
        params.capture_requirements(lane, "capture0 = 1e-11 0 1 1", np.zeros(3), {}, 1.0)
    with pytest.raises(params.MeasureError):
        text = "\n".join(f"capture{i} = 1e-11 0 1 0" for i in range(8))
        params.capture_requirements(lane, text, np.zeros(3), {}, 1.0)


# tree

def test_capture_margins_unequal_window_both_orders():
    launches = np.arange(0, 20e-9, 1e-9)
    captures = np.arange(0.7e-9, 18e-9, 1e-9)
    setup, hold = params.capture_margins(launches, 0.2e-9, 0.3e-9, captures, 30e-12, 60e-12)
    assert setup == pytest.approx(0.7e-9 - 0.3e-9 - 30e-12)
    assert hold == pytest.approx(1.2e-9 - 0.7e-9 - 60e-12)
    setup, hold = params.capture_margins(launches, 0.2e-9, 0.3e-9, captures, 60e-12, 30e-12)
    assert setup == pytest.approx(0.7e-9 - 0.3e-9 - 60e-12)
    assert hold == pytest.approx(1.2e-9 - 0.7e-9 - 30e-12)


def test_strobe_edges_find_and_check_the_mapping():
    pattern = params.prbs7(5, 80)
    words = [pattern[n:n + 8] for n in (17, 25, 33)]
    assert params.strobe_edges(pattern, words, 0) == [17, 25, 33]
    with pytest.raises(params.MeasureError):
        params.strobe_edges(pattern, [pattern[17:25], pattern[27:35]], 0)
    with pytest.raises(params.MeasureError):
        params.strobe_edges(pattern, [[1] * 8, [1] * 8], 0)


def test_edge_map_unequal_rise_and_fall_delays():
    delays = {"rise": 2.10e-9, "fall": 2.16e-9}
    edges = [START + n * UI + (delays["rise"] if n % 2 else delays["fall"]) for n in range(1, 40)]
    time, ck = square(edges, 25e-9)
    mapped = params.edge_map(lane, time, ck, 1.0, delays, 10e-9)
    for n, when in mapped.items():
        assert when == pytest.approx(START + n * UI + (delays["rise"] if n % 2 else delays["fall"]), abs=1e-12)
    late = {"rise": 2.10e-9 - 0.2e-9, "fall": 2.16e-9}
    with pytest.raises(params.MeasureError):
        params.edge_map(lane, time, ck, 1.0, late, 10e-9)


def test_change_delays_by_class():
    trigger = np.arange(1e-9, 10e-9, 1e-9)
    changes = [trigger[k] + (0.3e-9 if k % 2 else 0.2e-9) for k in range(len(trigger))]
    time, wave = square(changes, 11e-9)
    found = params.change_delays(lane, time, wave, trigger, 1.0, 0.0,
                                 lambda cause: "slow" if round(cause * 1e9) % 2 == 0 else "fast")
    assert np.allclose(found["slow"], 0.3e-9, atol=1e-12)
    assert np.allclose(found["fast"], 0.2e-9, atol=1e-12)


def test_tree_pattern_covers_every_phase():
    sample = lambda n: START + n * UI + 2.1e-9
    stop = START + 24.4e-9
    pattern, seed = params.tree_pattern(lane, sample, stop)
    windows = {name: params.tree_window(lane, sample, stop, seen) for name, seen in params.TREE_SEEN.items()}
    assert params.covers(pattern, windows)
    assert not params.covers([0] * len(pattern), windows)
    for n in windows["q0"]:
        assert sample(n) <= stop - params.TREE_SEEN["q0"]


# the parameter file

def complete_values():
    values = {key: 1.0 for key in params.KEYS}
    values.update(params.drift_table_values(bowl_table()))
    values.update({"temp_c": 27.0, "vdd_v": 1.8})
    values.update({"corner": "typical", "ui_s": UI, "pulse_step_s": 5e-12, "crosstalk_step_s": 5e-12,
                   "pulse_v": np.linspace(0, 0.2, 1601), "crosstalk_v": np.zeros(200),
                   "code_delay_s": np.arange(128) * 1e-11, "code_delay_fall_s": np.arange(128) * 1e-11,
                   "tree_strobe_edge": 25})
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    params.write_parameters(path, complete_values(), ["generated by a test"])
    first = path.read_text().splitlines()[0]
    assert first.startswith("# generated")
    read = params.read_parameters(path)
    assert read["corner"] == "typical"
    assert read["tree_strobe_edge"] == 25
    assert read["code_delay_s"][127] == pytest.approx(1.27e-9)
    keys = [line.split("=")[0].strip() for line in path.read_text().splitlines()[1:]]
    assert keys == list(params.KEYS)

    params.write_parameters(path, complete_values(), ["generated by a test"], "tests/cases/drift_typical.txt")
    lines = path.read_text().splitlines()
    assert lines[lines.index("drift_codes = 0 32 64 96 127") - 1] == \
        "# drift table copied from tests/cases/drift_typical.txt"
    assert params.read_parameters(path)["drift_delay_code127_s"][0] == pytest.approx(bowl(127, -40.0, 1.71))


def test_parameter_file_point_inside_the_drift_table(tmp_path):
    values = complete_values()
    values["temp_c"] = 110.0
    with pytest.raises(params.MeasureError):
        params.write_parameters(tmp_path / "params.txt", values, ["generated by a test"])


@pytest.mark.parametrize("change", ["missing", "twice", "garbled", "header", "short", "codes"])
def test_parameter_file_errors(tmp_path, change):
    path = tmp_path / "params.txt"
    params.write_parameters(path, complete_values(), ["generated by a test"])
    lines = path.read_text().splitlines()
    if change == "missing":
        lines = [line for line in lines if not line.startswith("vref_v ")]
    elif change == "twice":
        lines.append(lines[3])
    elif change == "garbled":
        lines = [line.replace("= 1", "= 1.0x") if line.startswith("vdd_v") else line for line in lines]
    elif change == "header":
        lines = lines[1:]
    elif change == "short":
        lines = [("pulse_v = " + " ".join(["0"] * 100)) if line.startswith("pulse_v") else line
                 for line in lines]
    elif change == "codes":
        lines = [line.rsplit(" ", 1)[0] if line.startswith("code_delay_s") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(params.MeasureError):
        params.read_parameters(path)


def test_parameter_file_refuses_a_resolution_of_zero(tmp_path):
    values = complete_values()
    values["slicer_resolution_v"] = 0.0
    with pytest.raises(params.MeasureError):
        params.write_parameters(tmp_path / "params.txt", values, ["generated by a test"])


def test_write_parameters_refuses_missing_values(tmp_path):
    values = complete_values()
    del values["skip_latency_s"]
    with pytest.raises(params.MeasureError):
        params.write_parameters(tmp_path / "params.txt", values, ["generated by a test"])


# change against the committed parameter file

COMMITTED = Path(__file__).resolve().parent / "cases" / "params_typical.txt"


def committed_copy():
    return params.read_parameters(COMMITTED), params.read_parameters(COMMITTED)


def test_timing_change_is_zero_for_the_same_file():
    fresh, committed = committed_copy()
    assert params.timing_change(fresh, committed)[0] == 0.0


def test_timing_change_finds_one_code_either_way():
    fresh, committed = committed_copy()
    fresh["code_delay_fall_s"][40] += 3e-12
    assert params.timing_change(fresh, committed) == (pytest.approx(3e-12), "code_delay_fall_s")
    assert params.timing_change(committed, fresh) == (pytest.approx(3e-12), "code_delay_fall_s")


def test_timing_change_picks_the_larger_in_both_orders():
    fresh, committed = committed_copy()
    fresh["clock_rise_delay_s"] += 2e-12
    fresh["tree_latency_s"] -= 5e-12
    assert params.timing_change(fresh, committed) == (pytest.approx(5e-12), "tree_latency_s")
    fresh, committed = committed_copy()
    fresh["clock_rise_delay_s"] -= 5e-12
    fresh["tree_latency_s"] += 2e-12
    assert params.timing_change(fresh, committed) == (pytest.approx(5e-12), "clock_rise_delay_s")


def test_timing_change_counts_the_drift_table_and_the_slip_in_time():
    fresh, committed = committed_copy()
    fresh["drift_delay_code96_s"][7] -= 2e-12
    assert params.timing_change(fresh, committed) == (pytest.approx(2e-12), "drift_delay_code96_s")
    fresh, committed = committed_copy()
    fresh["skip_slip_ui"] += 0.01
    assert params.timing_change(fresh, committed) == (pytest.approx(5e-12), "skip_slip_ui")


def test_timing_change_refuses_drift_tables_on_other_grids():
    fresh, committed = committed_copy()
    fresh["drift_temps_c"] = fresh["drift_temps_c"] + 1.0
    with pytest.raises(params.MeasureError):
        params.timing_change(fresh, committed)


def test_timing_change_ignores_levels():
    fresh, committed = committed_copy()
    fresh["vref_error_v"] += 0.01
    fresh["pulse_v"] = fresh["pulse_v"] * 1.1
    assert params.timing_change(fresh, committed)[0] == 0.0


def test_timing_change_refuses_other_corners_and_tables():
    fresh, committed = committed_copy()
    fresh["corner"] = "slow"
    with pytest.raises(params.MeasureError):
        params.timing_change(fresh, committed)
    fresh, committed = committed_copy()
    fresh["code_delay_s"] = fresh["code_delay_s"][:-1]
    with pytest.raises(params.MeasureError):
        params.timing_change(fresh, committed)


def test_level_change_is_zero_for_the_same_file():
    fresh, committed = committed_copy()
    assert params.level_change(fresh, committed)[0] == 0.0


def test_level_change_finds_one_pulse_sample_either_way():
    fresh, committed = committed_copy()
    fresh["pulse_v"][60] += 2e-3
    assert params.level_change(fresh, committed) == (pytest.approx(2e-3), "pulse_v")
    assert params.level_change(committed, fresh) == (pytest.approx(2e-3), "pulse_v")


def test_level_change_picks_the_larger_in_both_orders():
    fresh, committed = committed_copy()
    fresh["midswing_v"] += 1e-3
    fresh["slicer_offset_v"] -= 4e-3
    assert params.level_change(fresh, committed) == (pytest.approx(4e-3), "slicer_offset_v")
    fresh, committed = committed_copy()
    fresh["midswing_v"] -= 4e-3
    fresh["slicer_offset_v"] += 1e-3
    assert params.level_change(fresh, committed) == (pytest.approx(4e-3), "midswing_v")


def test_level_change_ignores_timing():
    fresh, committed = committed_copy()
    fresh["tree_latency_s"] += 5e-12
    fresh["code_delay_s"] = fresh["code_delay_s"] * 1.1
    assert params.level_change(fresh, committed)[0] == 0.0


def test_level_change_refuses_other_corners_and_responses():
    fresh, committed = committed_copy()
    fresh["corner"] = "fast"
    with pytest.raises(params.MeasureError):
        params.level_change(fresh, committed)
    fresh, committed = committed_copy()
    fresh["crosstalk_v"] = fresh["crosstalk_v"][:-1]
    with pytest.raises(params.MeasureError):
        params.level_change(fresh, committed)


def test_parameter_change_fails_without_a_committed_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    with pytest.raises(lane.BenchError):
        lane.parameter_change({"SIGNOFF_CORNER": "typical"}, COMMITTED)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    garbled = tmp_path / "tests" / "cases" / "params_typical.txt"
    garbled.write_text(COMMITTED.read_text().replace("tree_latency_s =", "tree_latency_s"))
    with pytest.raises(lane.BenchError):
        lane.parameter_change({"SIGNOFF_CORNER": "typical"}, COMMITTED)
    garbled.write_text(COMMITTED.read_text())
    lane.parameter_change({"SIGNOFF_CORNER": "typical"}, COMMITTED)
    printed = capsys.readouterr().out
    assert "params_change_ps = 0" in printed
    assert "params_level_change_mv = 0" in printed


# the blocks bench's measurement, every run replaced by a known answer

def test_measure_copies_the_drift_table_and_checks_both_points(tmp_path, monkeypatch, capsys):
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    write_table(cases / "drift_typical.txt", bowl_table())
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* div2, extracted by Magic\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    env = {"vdd": 1.8, "vddq": 0.5, "SIGNOFF_CORNER": "typical", "dir": tmp_path, "SIGNOFF_NETLIST": str(netlist)}
    printed = {}
    bench = type("Bench", (), {"ROOT": tmp_path, "UI": UI, "START": START, "CLOCK_PERIOD": 2 * UI,
                               "tool": staticmethod(lane.tool), "say": staticmethod(lambda text: None),
                               "figure": staticmethod(lambda name, value: printed.__setitem__(name, value))})

    clock_points = []

    def clock_run(bench_, env_, levels, middle, name, codes, temp, vdd):
        clock_points.append((name, tuple(codes), temp, vdd, middle))
        runs = runs_at(bowl, temp, vdd)
        for run in runs:
            run.update({"rise": run["pad_rise"] + 0.3e-9, "fall": run["pad_fall"] + 0.3e-9})
        return runs

    monkeypatch.setattr(params, "pad_levels", lambda *a: {"pad_c_low": 0.01, "pad_c_high": 0.25, "pad_d_low": 0.0,
                                                           "pad_d_high": 0.25, "vref_level": 0.125})
    monkeypatch.setattr(params, "channel", lambda *a: {"pulse": np.linspace(0, 0.2, 1601), "level_zero": -0.125,
                                                       "crosstalk": np.zeros(200), "reference": 0.1})
    monkeypatch.setattr(params, "slicers", lambda *a: {"offset": {"even": 0.0, "odd": 0.0},
                                                       "aperture": {"even": 30e-12, "odd": 30e-12}})
    monkeypatch.setattr(params, "captures", lambda *a: {})
    monkeypatch.setattr(params, "clock_run", clock_run)
    monkeypatch.setattr(params, "skip", lambda *a: {"latency": 6e-9, "slip": 2.0})
    monkeypatch.setattr(params, "resolution", lambda *a: {"resolution": 2e-3})
    estimates = []
    monkeypatch.setattr(params, "receiver", lambda b, e, levels, estimate, *a: estimates.append(estimate) or {
        "delays": {"rise": 1.9e-9, "fall": 1.91e-9}, "clk_to_q": 1e-10, "clk_to_q_small": 2e-10,
        "strobe": 21e-9, "strobe_edge": 28, "latency": 3e-9})
    monkeypatch.setattr(params, "write_resolution", lambda *a: None)
    monkeypatch.setattr(params, "report", lambda *a: None)
    table = {"rising": np.arange(128) * 1e-11, "falling": np.arange(128) * 1e-11}

    path, _ = params.measure(env, bench, lambda: table)
    assert [(name, codes, temp, vdd) for name, codes, temp, vdd, _ in sorted(clock_points)] == [
        ("clock_corner", params.DRIFT_CODES, 27.0, 1.8), ("clock_off_grid", params.DRIFT_CODES, 46.0, 1.755)]
    assert all(middle == pytest.approx(0.13) for *_, middle in clock_points)
    assert estimates[0]["rise"] == pytest.approx(bowl(0, 27.0, 1.8) - 10e-12 + 0.3e-9)
    assert printed["drift_table_change_ps"] == pytest.approx(0.0, abs=1e-5)
    assert printed["drift_interpolation_ps"] == pytest.approx(0.0, abs=0.01)
    assert printed["drift_bilinear_ps"] > 2.0

    read = params.read_parameters(path)
    assert read["drift_delay_code64_s"] == pytest.approx(bowl_table()["delays"][2].reshape(-1), abs=1e-17)
    assert "# drift table copied from tests/cases/drift_typical.txt" in path.read_text().splitlines()


def test_measure_fails_without_a_drift_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    env = {"vdd": 1.8, "vddq": 0.5, "SIGNOFF_CORNER": "typical", "dir": tmp_path}
    bench = type("Bench", (), {"ROOT": tmp_path})
    with pytest.raises(params.MeasureError):
        params.measure(env, bench, lambda: None)
