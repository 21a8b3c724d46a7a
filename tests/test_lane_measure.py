import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402


def square(period, high_fraction, edge, stop, step=1e-12):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    high = period * high_fraction
    wave = np.clip(np.minimum(phase, high - phase + edge) / edge, 0.0, 1.0)
    return time, wave


def test_crossings_rising_and_falling_times():
    time, wave = square(1e-9, 0.3, 40e-12, 5e-9)
    rising = lane.crossings(time, wave, 0.5, +1)
    falling = lane.crossings(time, wave, 0.5, -1)
    assert rising == pytest.approx(np.arange(5) * 1e-9 + 20e-12, abs=0.5e-12)
    assert falling == pytest.approx(np.arange(5) * 1e-9 + 0.32e-9, abs=0.5e-12)


def test_crossings_level_matters():
    time = np.linspace(0.0, 1e-9, 1001)
    ramp = time / 1e-9
    assert lane.crossings(time, ramp, 0.25, +1) == pytest.approx([0.25e-9], abs=1e-15)
    assert lane.crossings(time, ramp, 0.75, +1) == pytest.approx([0.75e-9], abs=1e-15)
    assert len(lane.crossings(time, ramp, 0.5, -1)) == 0


def nrz(bits, delay, stop, step=2e-12, edge=60e-12, swing=0.2):
    """Slicer input for the bits sent from START, each edge delayed and centred on its boundary."""
    time = np.arange(0.0, stop, step)
    wave = np.full(time.shape, -swing / 2)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        middle = lane.START + index * lane.UI + delay
        ramp = np.clip((time - middle) / edge + 0.5, 0.0, 1.0)
        wave += (ramp if bits[index] else -ramp) * swing
    if bits[0]:
        wave += swing
    return time, {"v(pad_d)": wave + 0.125, "v(xrx.vref)": np.full(time.shape, 0.125)}


def prbs(count):
    """PRBS7 from seed 0x7F, bit 0 first."""
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def test_pad_start_known_delay():
    bits = prbs(120)
    for delay in (230e-12, 730e-12):
        time, column = nrz(bits, delay, lane.START + 60e-9)
        assert lane.pad_start(time, column, bits) == pytest.approx(lane.START + delay, abs=3e-12)


def test_pad_start_sees_a_one_ui_shift():
    bits = prbs(120)
    time, column = nrz(bits, 230e-12, lane.START + 60e-9)
    shifted = bits[1:] + bits[:1]
    assert lane.pad_start(time, column, shifted) == pytest.approx(lane.START + 230e-12 + lane.UI, abs=3e-12)


def test_pad_start_fails_without_crossings_or_on_other_bits():
    bits = prbs(120)
    time, column = nrz([0] * 120, 230e-12, lane.START + 60e-9)
    with pytest.raises(lane.BenchError):
        lane.pad_start(time, column, bits)
    time, column = nrz(bits, 230e-12, lane.START + 60e-9)
    other = [1 - bit if index % 5 == 0 else bit for index, bit in enumerate(bits)]
    with pytest.raises(lane.BenchError):
        lane.pad_start(time, column, other)


def test_slips_seen_on_stretched_low_phases():
    # ck2s at 500 MHz whose low phase is stretched by 1 ns after 20 ns and after 40 ns
    step = 2e-12
    time = np.arange(0.0, 60e-9, step)
    rises = []
    when = 1e-9
    while when < 60e-9:
        rises.append(when)
        when += 2e-9 + (1e-9 if len(rises) in (10, 20) else 0.0)
    wave = np.zeros(time.shape)
    for rise in rises:
        wave[(time >= rise) & (time < rise + 1e-9)] = 1.8
    seen = lane.slips_seen(time, {"v(xrx.ck2s)": wave}, 1.8, (15e-9, 35e-9))
    assert len(seen) == 2
    assert seen == pytest.approx([rises[10], rises[20]], abs=2 * step)
    assert len(lane.slips_seen(time, {"v(xrx.ck2s)": wave}, 1.8, ())) == 0


def test_model_error_in_either_order():
    assert lane.error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert lane.error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert lane.error_pct(100.0, 80.0) == pytest.approx(25.0)
    with pytest.raises(lane.BenchError):
        lane.error_pct(100.0, 0.0)


def test_read_columns_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.read_columns(tmp_path / "absent.dat", 3)
    short = tmp_path / "short.dat"
    short.write_text("time a\n" + "\n".join(f"{index} {index}" for index in range(20)) + "\n")
    with pytest.raises(lane.BenchError):
        lane.read_columns(short, 3)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time a b\n1 2 3\n4 five 6\n")
    with pytest.raises(ValueError):
        lane.read_columns(garbled, 3)


def test_sample_offset_counts_the_aperture():
    eye_from = 40e-9
    aperture = 51.7e-12
    edges = eye_from + (np.arange(40) + 0.3) * lane.UI
    assert lane.sample_offset(edges, eye_from, 0.5, 0.0) == pytest.approx(-0.2, abs=1e-9)
    assert lane.sample_offset(edges, eye_from, 0.5, aperture) == pytest.approx(-0.2 + aperture / lane.UI, abs=1e-9)

    # past +0.5 the offset wraps to the other side, and back again for an aperture that leads
    late = eye_from + (np.arange(40) + 0.95) * lane.UI
    assert lane.sample_offset(late, eye_from, 0.5, 0.0) == pytest.approx(0.45, abs=1e-9)
    assert lane.sample_offset(late, eye_from, 0.5, 0.1 * lane.UI) == pytest.approx(-0.45, abs=1e-9)
    early = eye_from + (np.arange(40) + 0.05) * lane.UI
    assert lane.sample_offset(early, eye_from, 0.5, 0.0) == pytest.approx(-0.45, abs=1e-9)
    assert lane.sample_offset(early, eye_from, 0.5, -0.1 * lane.UI) == pytest.approx(0.45, abs=1e-9)


def margin_parameters(tmp_path, resolution="slicer_resolution_v = 0.005"):
    """The committed typical file, with the slicer's resolution set or left out."""
    text = (lane.ROOT / "tests" / "cases" / "params_typical.txt").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("slicer_resolution_v")]
    if resolution:
        lines.append(resolution)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def trained_at_50(monkeypatch):
    monkeypatch.setattr(lane, "trained_state", lambda env, parameter_file: {"deskew_code": 50})


def stub_jitter(monkeypatch, rms):
    """benches/jitter.py's interface: clock_jitter gives a dict with the rms in seconds, report its lines."""
    asked = []
    module = types.ModuleType("jitter")

    class JitterError(Exception):
        pass

    def clock_jitter(env, code):
        asked.append(code)
        if rms is None:
            raise JitterError("no noise run")
        return {"clock_jitter_rms_s": rms, "code": code}

    module.JitterError = JitterError
    module.clock_jitter = clock_jitter
    module.report = lambda result: [f"clock path jitter at code {result['code']}"]
    monkeypatch.setitem(sys.modules, "jitter", module)
    return asked


def stub_mismatch(monkeypatch, offset_v, duty_pct):
    monkeypatch.setattr(lane, "mismatch_terms", lambda env: (offset_v, duty_pct))


def test_timing_margin_runs_the_tool_at_the_trained_code(tmp_path, monkeypatch, capsys, trained_at_50):
    asked = stub_jitter(monkeypatch, 1e-12)
    stub_mismatch(monkeypatch, 21.5e-3, 3.25)
    monkeypatch.setattr(lane, "PRINTED", {"slicer_resolution_mv"})
    lane.timing_margin({"dir": tmp_path}, margin_parameters(tmp_path), 19e-6)
    assert asked == [50]
    values = lane.printed_values(capsys.readouterr().out)
    assert 0 < values["timing_margin_ui"] < 1
    assert values["margin_code"] == 50
    assert values["clock_jitter_rms_ps"] == pytest.approx(1.0)
    assert values["slicer_offset_3sigma_mv"] == pytest.approx(21.5)
    assert values["duty_mismatch_ps"] == pytest.approx(3.25 / 100 * 2 * lane.UI * 1e12)
    assert values["retrain_time_us"] == pytest.approx(19.0)
    assert "slicer_resolution_mv" not in values
    assert (tmp_path / "bathtub.txt").is_file() and (tmp_path / "margin_scans.txt").is_file()
    assert (tmp_path / "drift_grid.txt").is_file()


def test_timing_margin_fails_without_a_term(tmp_path, monkeypatch, trained_at_50):
    stub_mismatch(monkeypatch, 21.5e-3, 3.25)
    monkeypatch.setitem(sys.modules, "jitter", None)
    with pytest.raises(lane.BenchError):
        lane.timing_margin({"dir": tmp_path}, margin_parameters(tmp_path), 19e-6)

    for rms in (0.0, None):
        stub_jitter(monkeypatch, rms)
        with pytest.raises(lane.BenchError):
            lane.timing_margin({"dir": tmp_path}, margin_parameters(tmp_path), 19e-6)

    stub_jitter(monkeypatch, 1e-12)
    with pytest.raises(lane.BenchError):
        lane.timing_margin({"dir": tmp_path}, margin_parameters(tmp_path, resolution=None), 19e-6)


def test_failed_mismatch_samples_fail_the_bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no mismatch switch\n.temp 27\n")
    env = {"dir": tmp_path, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "vdd": 1.8, "vddq": 0.5}
    with pytest.raises(lane.BenchError):
        lane.mismatch_terms(env)


def test_code_table_figures_on_a_known_line():
    codes = np.arange(128)
    rising = (1000 + 10 * codes) * 1e-12
    falling = (1005 + 12 * codes) * 1e-12
    rising[70] += 3e-12
    found = lane.code_table_figures(rising, falling)
    assert found["delay_step_ps"] == pytest.approx(13.0)
    assert found["delay_range_ps"] == pytest.approx(1270.0)
    assert found["delay_min_ps"] == pytest.approx(1005.0)
    assert found["nonmonotonic_codes"] == 0
    assert found["dnl_max_ps"] == pytest.approx(3.0)

    # the same line with rise and fall swapped gives the same worst figures
    swapped = lane.code_table_figures(falling, rising)
    for name in ("delay_step_ps", "delay_range_ps", "delay_min_ps", "dnl_max_ps"):
        assert swapped[name] == pytest.approx(found[name])


def test_code_table_figures_count_a_falling_step():
    codes = np.arange(128)
    rising = (1000 + 10 * codes) * 1e-12
    falling = rising.copy()
    falling[40] -= 25e-12
    found = lane.code_table_figures(rising, falling)
    assert found["nonmonotonic_codes"] == 1
    assert found["delay_step_ps"] == pytest.approx(35.0)


def test_code_rows_reads_a_half_and_refuses_a_gap_or_garbage():
    text = "".join(f"code {code} rise {1000 + code}.5 ps fall {1001 + code} ps\n" for code in range(64, 128))
    rising, falling = lane.code_rows(text, 64, 64)
    assert rising[0] == pytest.approx(1064.5e-12)
    assert falling[-1] == pytest.approx(1128e-12)
    with pytest.raises(lane.BenchError):
        lane.code_rows(text, 0, 64)
    with pytest.raises(lane.BenchError):
        lane.code_rows(text.replace("code 90 rise", "code 91 rise"), 64, 64)
    with pytest.raises(lane.BenchError):
        lane.code_rows(text.replace("fall 1101 ps", "fall nan ps"), 64, 64)
    with pytest.raises(lane.BenchError):
        lane.code_rows("", 64, 64)
