import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossed  # noqa: E402

SKIP = next(deck for deck in crossed.DECKS if deck.name == "skip")
DRIVER = next(deck for deck in crossed.DECKS if deck.name == "tx_driver_check")
RAILS = next(deck for deck in crossed.DECKS if deck.name == "rails")
CORNER = next(corner for corner in crossed.CROSSINGS if corner.name == "ss_passives_low")

SKIP_LOG = """Circuit: skip bench
slip_ui = 2.00065
slip_ui = 1.99936
ck_rise_time        =  8.682456e-09
ck2s_delay_ps = 244.713
ck2_skew_ps = 6.2
skips_applied = 12
skips_seen = 12
min_pulse_ns = 0.998956
"""


# worst value and margin

@pytest.mark.parametrize("values", [[1.96, 2.04, 2.07], [2.07, 2.04, 1.96]])
def test_range_picks_the_value_furthest_out_in_either_order(values):
    value, distance, passed = crossed.judge(crossed.row("slip_ui", 1.95, 2.05), values)
    assert value == 2.07
    assert distance == pytest.approx(-0.02)
    assert passed is False


@pytest.mark.parametrize("values", [[1.0, 0.45], [0.45, 1.0]])
def test_lower_limit_picks_the_smallest(values):
    value, distance, passed = crossed.judge(crossed.row("min_pulse_ns", 0.4), values)
    assert (value, passed) == (0.45, True)
    assert distance == pytest.approx(0.05)


@pytest.mark.parametrize("values", [[12.0, 31.0], [31.0, 12.0]])
def test_upper_limit_picks_the_largest(values):
    value, distance, passed = crossed.judge(crossed.row("delay_step_ps", None, 30), values)
    assert (value, distance, passed) == (31.0, -1.0, False)


def test_negative_value_below_a_symmetric_limit_fails():
    value, distance, passed = crossed.judge(crossed.row("offset_mv", -25, 25), [-26.0, 3.0])
    assert (value, distance, passed) == (-26.0, -1.0, False)


def test_info_gives_the_last_value_and_no_verdict():
    assert crossed.judge(crossed.info("delay_ps"), [1.0, 2.0]) == (2.0, None, None)


def test_no_value_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.judge(crossed.row("slip_ui", 1.95, 2.05), [])


# reading logs

def test_printed_reads_every_value_and_nothing_else():
    assert crossed.printed(SKIP_LOG, "slip_ui") == [2.00065, 1.99936]
    assert crossed.printed(SKIP_LOG, "ui") == []


@pytest.mark.parametrize("text", ["failed", "nan", "1.2.3", "12mV", "inf"])
def test_garbled_value_fails(text):
    with pytest.raises(crossed.CrossedError):
        crossed.printed(f"offset_mv = {text}\n", "offset_mv")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut in out clk_rx",
    "Error on line 12",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "meas tran t_in when v(in)=0.9 rise=1 td=1e-08 failed!",
    "t_in = failed",
    "Warning: Could not find a valid modelname",
    "Error: no such vector xdut.s6",
])
def test_log_problems_are_found(line):
    assert crossed.problems(f"Circuit: x\n{line}\nslip_ui = 2\n")


def test_clean_log_has_no_problem():
    assert crossed.problems(SKIP_LOG) == []
    assert crossed.problems("Note: No compatibility mode selected!\nerror_count = 0\n") == []


def test_skip_log_gives_rows():
    rows = {row["figure"]: row for row in crossed.results_of(SKIP, CORNER, SKIP_LOG)}
    assert rows["slip_ui"]["value"] == 2.00065
    assert rows["slip_ui"]["result"] == "pass"
    assert rows["min_pulse_ns"]["margin"] == pytest.approx(0.598956)
    assert rows["skips_missed"]["value"] == 0
    assert rows["ck2s_delay_ps"]["result"] == "info"
    assert rows["ck2_skew_ps"]["result"] == "pass"


def test_wide_crossing_skew_fails():
    log = SKIP_LOG.replace("ck2_skew_ps = 6.2", "ck2_skew_ps = 12.4")
    rows = {row["figure"]: row for row in crossed.results_of(SKIP, CORNER, log)}
    assert rows["ck2_skew_ps"]["result"] == "FAIL"


def test_missed_skip_fails():
    log = SKIP_LOG.replace("skips_seen = 12", "skips_seen = 11").replace("slip_ui = 1.99936", "slip_ui = 0")
    rows = {row["figure"]: row for row in crossed.results_of(SKIP, CORNER, log)}
    assert rows["skips_missed"]["result"] == "FAIL"
    assert rows["slip_ui"]["value"] == 0
    assert rows["slip_ui"]["result"] == "FAIL"


def test_missing_count_voids_the_run():
    with pytest.raises(crossed.CrossedError):
        crossed.results_of(SKIP, CORNER, SKIP_LOG.replace("skips_seen = 12\n", ""))


def test_missing_figure_voids_the_run():
    with pytest.raises(crossed.CrossedError):
        crossed.results_of(SKIP, CORNER, SKIP_LOG.replace("min_pulse_ns", "min_pulse"))


def test_error_line_voids_the_run():
    with pytest.raises(crossed.CrossedError):
        crossed.results_of(SKIP, CORNER, SKIP_LOG + "Error: measure failed\n")


DUTY = next(deck for deck in crossed.DECKS if deck.name == "clk_rx_duty")
DUTY_LOG = """duty_error_pct = -7.77262
duty_error_ck_pct = -21.4149
delay_ps = 630.622
"""
LATE_FALL = """Error: measure  ck_fall  when(WHEN) : out of interval
 meas tran ck_fall when v(ck)=8.550000e-01 fall=1 td=2.996010e-08 failed!
"""


def test_allowed_measure_voids_only_its_figure():
    rows = {row["figure"]: row for row in crossed.results_of(DUTY, CORNER, LATE_FALL + DUTY_LOG)}
    assert rows["duty_error_ck_pct"]["value"] is None
    assert rows["duty_error_ck_pct"]["result"].startswith("void")
    assert rows["duty_error_pct"]["result"] == "FAIL"
    assert rows["duty_error_pct"]["margin"] == pytest.approx(-5.77262)


def test_other_failed_measure_voids_the_run():
    with pytest.raises(crossed.CrossedError):
        crossed.results_of(DUTY, CORNER, LATE_FALL.replace("ck_fall", "ck_rise") + DUTY_LOG)
    with pytest.raises(crossed.CrossedError):
        crossed.results_of(SKIP, CORNER, LATE_FALL + SKIP_LOG)


@pytest.mark.parametrize("rout, expected", [(55.0, 10.0), (100.0, 100.0), (45.0, -10.0)])
def test_driver_against_termination(rout, expected):
    values = crossed.derived(DRIVER, {"rout_ohm": [rout], "rterm_ohm": [50.0]})
    assert values["rout_to_rterm_pct"] == [pytest.approx(expected)]


def test_rails_apart_take_the_budget():
    apart = next(corner for corner in crossed.CROSSINGS if corner.name == "rails_slow_tx_low")
    equal = next(corner for corner in crossed.CROSSINGS if corner.name == "rails_slow_equal")
    limit = {figure.name: figure for figure in crossed.figures_for(RAILS, apart)}["threshold_error_mv"]
    assert (limit.lower, limit.upper) == (-17.5, 17.5)
    limit = {figure.name: figure for figure in crossed.figures_for(RAILS, equal)}["threshold_error_mv"]
    assert (limit.lower, limit.upper) == (-5, 5)
    assert crossed.applies(RAILS, apart) and not crossed.applies(SKIP, apart)
    assert crossed.applies(SKIP, CORNER) and not crossed.applies(RAILS, CORNER)


def test_rail_shift_keeps_its_sign():
    rows = [{"crossing": name, "figure": "threshold_error_mv", "value": value}
            for name, value in (("rails_slow_equal", 2.0), ("rails_slow_tx_low", 14.5),
                                ("rails_slow_tx_high", -10.0), ("rails_fast_tx_low", 9.0))]
    shifts = crossed.rail_shifts(rows)
    assert shifts == {"rails_slow_tx_low": pytest.approx(12.5), "rails_slow_tx_high": pytest.approx(-12.0)}


def test_limit_text():
    assert crossed.limit_text(crossed.row("slip_ui", 1.95, 2.05)) == "1.95 to 2.05"
    assert crossed.limit_text(crossed.target("wrong_bits", 0, 0)) == "= 0 (target)"
    assert crossed.limit_text(crossed.row("offset_mv", -25, 25)) == "within +-25"
    assert crossed.limit_text(crossed.row("delay_step_ps", None, 30)) == "<= 30"
    assert crossed.limit_text(crossed.info("delay_ps")) == "none"


# kit header

KIT_LIBRARY = """* library
.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include corners/ss.spice
.include rescap/res_typical__cap_typical.spice
.endl ss
.lib ff
.include continuous/parameters_fet_ff.spice
.endl ff
"""


@pytest.fixture
def kit(tmp_path):
    (tmp_path / "sky130.lib.spice").write_text(KIT_LIBRARY)
    for name in ("continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
                 "continuous/parameters_cap_low.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "corners/ss.spice",
                 "rescap/res_low__cap_low.spice", "rescap/res_typical__cap_typical.spice"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("* kit file\n")
    return tmp_path


def test_header_swaps_passives_apart_from_process(kit):
    corner = crossed.Corner("ss_passives_low", "ss", 1.71, 0.475, 105, "low")
    text = crossed.header(corner, kit)
    assert f".include {kit}/continuous/parameters_fet_ss.spice" in text
    assert f".include {kit}/continuous/parameters_res_low.spice" in text
    assert f".include {kit}/continuous/parameters_cap_low.spice" in text
    assert f".include {kit}/rescap/res_low__cap_low.spice" in text
    assert "nom" not in text and "typical__" not in text
    assert ".temp 105\n" in text and ".param vdd=1.71\n" in text and ".param vddq=0.475\n" in text


def test_header_gives_both_rails(kit):
    corner = crossed.Corner("rails", "ss", 1.71, 0.475, 105, "typical", 0.475, 0.525)
    text = crossed.header(corner, kit)
    assert ".param vddq_tx=0.475 vddq_rx=0.525\n" in text
    assert "parameters_res_nom" in text


def test_header_fails_on_a_missing_kit_file(kit):
    (kit / "rescap/res_low__cap_low.spice").unlink()
    with pytest.raises(crossed.CrossedError):
        crossed.header(crossed.Corner("x", "ss", 1.71, 0.475, 105, "low"), kit)


def test_header_fails_on_a_section_without_passives(kit):
    with pytest.raises(crossed.CrossedError):
        crossed.header(crossed.Corner("x", "ff", 1.89, 0.525, -40, "high"), kit)


def test_header_fails_on_a_missing_section(kit):
    with pytest.raises(crossed.CrossedError):
        crossed.header(crossed.Corner("x", "sf", 1.8, 0.5, 27, "typical"), kit)


def test_every_crossing_is_in_the_supply_and_temperature_range():
    for corner in crossed.CROSSINGS:
        assert 1.71 <= corner.vdd <= 1.89
        assert -40 <= corner.temp <= 105
        for rail in (corner.vddq, corner.vddq_tx or corner.vddq, corner.vddq_rx or corner.vddq):
            assert 0.475 <= rail <= 0.525


def test_every_crossing_is_one_that_signoff_sim_cannot_set():
    # --at moves temperature, vdd and vddq about a locked corner, never the passives or one die's rail
    locked = {corner.process: corner.passives for corner in crossed.LOCKED}
    for corner in crossed.CROSSINGS:
        assert corner.rails or corner.passives != locked[corner.process], corner.name
    assert {"ss_cold", "ff_hot_low"}.isdisjoint(corner.name for corner in crossed.CROSSINGS)
