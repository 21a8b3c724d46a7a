import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import jitter  # noqa: E402

KELVIN = 300.15


def close(value, expected, tolerance):
    return abs(value / expected - 1) <= tolerance


def rc_density(frequency, resistance, capacitance, temperature=KELVIN):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * jitter.BOLTZMANN * temperature * resistance / (1 + (frequency / corner) ** 2))


# integration

def test_rc_noise_integrates_to_kt_over_c():
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(math.log10(corner) - 4, math.log10(corner) + 4, 8 * 20 + 1)
    density = rc_density(frequency, resistance, capacitance)
    expected = math.sqrt(jitter.BOLTZMANN * KELVIN / capacitance)

    assert close(jitter.integrated_noise(frequency, density), expected, 0.02)
    assert jitter.tail_share(frequency, density) < jitter.CONVERGED_SHARE

    # the check must catch a factor of 2 in power or in voltage
    assert not close(jitter.integrated_noise(frequency, density * math.sqrt(2)), expected, 0.02)
    assert not close(jitter.integrated_noise(frequency, density * 2), expected, 0.02)


def test_rc_noise_does_not_depend_on_the_resistor():
    capacitance = 50e-15
    expected = math.sqrt(jitter.BOLTZMANN * KELVIN / capacitance)
    for resistance in (100.0, 10e3, 1e6):
        corner = 1 / (2 * math.pi * resistance * capacitance)
        frequency = np.logspace(math.log10(corner) - 4, math.log10(corner) + 4, 161)
        noise = jitter.integrated_noise(frequency, rc_density(frequency, resistance, capacitance))
        assert close(noise, expected, 0.02)


def test_truncated_sweep_shows_in_the_tail():
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(math.log10(corner) - 4, math.log10(corner), 81)
    assert jitter.tail_share(frequency, rc_density(frequency, resistance, capacitance)) > 0.5


@pytest.mark.parametrize("frequency, density", [
    ([1e3], [1e-9]),
    ([1e3, 1e2], [1e-9, 1e-9]),
    ([0.0, 1e3], [1e-9, 1e-9]),
    ([1e3, 1e4], [1e-9, -1e-9]),
    ([1e3, 1e4], [1e-9, float("nan")]),
    ([1e3, 1e4, 1e5], [1e-9, 1e-9]),
])
def test_bad_spectra_raise(frequency, density):
    with pytest.raises(jitter.JitterError):
        jitter.integrated_noise(np.array(frequency), np.array(density))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_rc_noise_is_kt_over_c(tmp_path):
    capacitance = 1e-12
    deck = f"""rc noise
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 {capacitance}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse
noise v(out) vin dec {jitter.NOISE_POINTS} 1e3 1e13
setplot previous
wrdata rc_noise.dat onoise_spectrum
quit
.endc
.end
"""
    jitter.run_ngspice(tmp_path, "rc_noise", deck)
    spectrum = jitter.read_table(tmp_path / "rc_noise.dat", 2, ("frequency", "onoise_spectrum"))
    noise = jitter.integrated_noise(spectrum[:, 0], spectrum[:, 1])
    expected = math.sqrt(jitter.BOLTZMANN * KELVIN / capacitance)
    assert close(noise, expected, 0.03)
    assert not close(noise * math.sqrt(2), expected, 0.03)
    assert jitter.tail_share(spectrum[:, 0], spectrum[:, 1]) < jitter.CONVERGED_SHARE


# slopes

def trapezoid(rise, fall, high, start_high, period=1e-9, stop=6e-9, step=1e-12):
    """A clock with straight edges: `rise` and `fall` are the edge times from 0 to `high`."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    half = period / 2
    first = np.clip(phase / (fall if start_high else rise), 0, 1)
    second = np.clip((phase - half) / (rise if start_high else fall), 0, 1)
    if start_high:
        wave = high * (1 - first + second)
    else:
        wave = high * (first - second)
    return time, wave


@pytest.mark.parametrize("start_high", [False, True])
@pytest.mark.parametrize("rise, fall", [(30e-12, 75e-12), (90e-12, 25e-12)])
@pytest.mark.parametrize("level", [0.9, 0.62])
def test_ramp_slopes_are_exact(start_high, rise, fall, level):
    high = 1.8
    time, wave = trapezoid(rise, fall, high, start_high)
    slopes = jitter.node_slopes(time, wave, level, 1e-9)
    assert close(slopes["rise"], high / rise, 0.01)
    assert close(slopes["fall"], high / fall, 0.01)


def test_ramp_slopes_on_uneven_samples():
    high, rise, fall = 1.8, 40e-12, 65e-12
    time, wave = trapezoid(rise, fall, high, False, step=0.25e-12)
    rng = np.random.default_rng(7)
    keep = np.sort(rng.choice(time.size, size=time.size // 9, replace=False))
    slopes = jitter.node_slopes(time[keep], wave[keep], 0.9, 1e-9)
    assert close(slopes["rise"], high / rise, 0.01)
    assert close(slopes["fall"], high / fall, 0.01)


def test_slope_of_a_wave_that_never_crosses_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(jitter.JitterError):
        jitter.node_slopes(time, np.full_like(time, 0.3), 0.9, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.node_slopes(time, np.linspace(0, 1.8, 100), 0.9, 0.0)


# ngspice output

def test_missing_output_raises(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_table(tmp_path / "absent.dat", 2)


def test_total_in_place_of_the_spectrum_raises(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("frequency onoise_total\n1e3 1e-9\n1e4 1e-9\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_table(path, 2, ("frequency", "onoise_spectrum"))


@pytest.mark.parametrize("text", [
    "",
    "frequency onoise_spectrum\n",
    "frequency onoise_spectrum\n1e3 1e-9\n1e4 1e-9\n1e5\n",
    "frequency onoise_spectrum\n1e3 1e-9\n1e4 1e-9 3\n1e5 1e-9\n",
    "frequency onoise_spectrum\n1e3 1e-9\n1e4 garbled\n1e5 1e-9\n",
    "frequency onoise_spectrum\n1e3 1e-9\n1e4 nan\n1e5 1e-9\n",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(jitter.JitterError):
        jitter.read_table(path, 2)


def test_levels_missing_from_the_log_raise():
    output = "configuration 0\nv(ckr) = 8.6e-01\nconfiguration 1\nv(xdeskew.s1) = 8.4e-01\n"
    levels = jitter.printed_levels(output, {0: ["ckr"], 1: ["xdeskew.s1"]})
    assert levels[0]["ckr"] == pytest.approx(0.86)
    with pytest.raises(jitter.JitterError):
        jitter.printed_levels(output, {0: ["ckr"], 1: ["xdeskew.s2"]})
    with pytest.raises(jitter.JitterError):
        jitter.printed_levels(output.replace("8.4e-01", "garbled"), {1: ["xdeskew.s1"]})


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_ngspice_run_raises(tmp_path):
    deck = """broken
r1 a 0 1k
x1 a b nocell
.control
op
quit
.endc
.end
"""
    with pytest.raises(jitter.JitterError):
        jitter.run_ngspice(tmp_path, "broken", deck)


# the stage table and the decks

def test_stages_run_from_the_pad_to_both_slicer_clocks():
    chain = jitter.stages()
    assert chain[0].held == [("pad_c", None)]
    assert chain[-1].outputs == ("ck", "ckb")
    for before, stage in zip(chain, chain[1:]):
        assert tuple(node for node, _ in stage.held) == before.outputs
    assert len([stage for stage in chain if stage.name.startswith("line_stage")]) == 32


def test_every_stage_inverts_but_the_split_gate():
    previous = (1,)
    for stage in jitter.stages():
        assert stage.signs[0] == -previous[0]
        if stage.name == "buf_split":
            assert stage.signs[1] == previous[0]
        elif len(stage.signs) == 2 and len(previous) == 2:
            assert stage.signs[1] == -previous[1]
        elif len(stage.signs) == 2:
            assert stage.signs[1] == -stage.signs[0]
        previous = stage.signs
    assert previous == (1, -1)


def test_noise_deck_keeps_klu_off():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_CORNER": "typical", "vdd": 1.8, "vddq": 0.5}
    deck = jitter.noise_deck(env, 64, 0.125, jitter.stages())
    assert "option sparse" in deck
    options = [line for line in deck.splitlines() if line.startswith(("option", ".option"))]
    assert options and not any("klu" in line.lower() for line in options)
    assert deck.count("\nnoise v(") == sum(len(stage.outputs) for stage in jitter.stages())


def test_line_stages_alike_at_a_code_share_one_spectrum():
    netlist = (Path(__file__).resolve().parents[1] / "spice" / "deskew_line.sp").read_text()
    chain = jitter.stages()
    index = {stage.name: number for number, stage in enumerate(chain)}
    shared = jitter.shared_line_stages(netlist, 0, chain)
    assert all(shared[index[f"line_stage{number}"]] == index["line_stage1"]
               for number in range(2, 31))
    assert index["line_stage31"] not in shared and index["line_stage32"] not in shared
    deck = jitter.noise_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                              "SIGNOFF_CORNER": "typical", "vdd": 1.8, "vddq": 0.5},
                             0, 0.125, chain, shared)
    assert deck.count("\nnoise v(") == sum(len(stage.outputs) for stage in chain) - len(shared)


def test_line_without_its_stages_raises():
    with pytest.raises(jitter.JitterError):
        jitter.line_selects(".subckt clk_buf in ck ckb vdd vss\n.ends clk_buf\n")
    with pytest.raises(jitter.JitterError):
        jitter.unit_states(("g6", "g5", "dly4"), 64)


# the combination, checked in femtoseconds, since pytest.approx's absolute tolerance of 1e-12 would
# pass any answer in seconds

def fs(terms):
    return {edge: value * 1e15 for edge, value in terms.items()}


def measured(noise, rise, fall):
    return {"noise_v": noise, "slope_rise_v_per_s": rise, "slope_fall_v_per_s": fall, "tail_share": 0.01}


def test_two_stages_add_in_squares_on_their_own_edges():
    # ck falls after the pad falls and ckb after it rises; the first stage follows the pad and the
    # second inverts, so ck's fall is the first stage's fall and the second stage's rise
    first = jitter.Stage("first", [("pad_c", None)], ("a",), (1,))
    second = jitter.Stage("second", [("a", "b")], ("b",), (-1,))
    first_terms, _ = jitter.stage_jitter(first, [measured(300e-6, 20e9, 5e9)])
    second_terms, _ = jitter.stage_jitter(second, [measured(400e-6, 10e9, 40e9)])
    assert fs(first_terms) == pytest.approx({"ck_fall": 60, "ckb_fall": 15}, rel=1e-9, abs=0)
    assert fs(second_terms) == pytest.approx({"ck_fall": 40, "ckb_fall": 10}, rel=1e-9, abs=0)

    totals = fs(jitter.combined_jitter([first_terms, second_terms]))
    assert totals == pytest.approx({"ck_fall": math.hypot(60, 40), "ckb_fall": math.hypot(15, 10)},
                                   rel=1e-9, abs=0)


def test_two_outputs_give_the_worse_side_or_their_own_path():
    sides = [measured(200e-6, 10e9, 20e9), measured(200e-6, 40e9, 8e9)]

    # ck_fall: p falls (10 fs) and n rises (5 fs); ckb_fall: p rises (20 fs) and n falls (25 fs)
    both = jitter.Stage("pair", [("x", None)], ("p", "n"), (1, -1), "sides")
    terms, _ = jitter.stage_jitter(both, sides)
    assert fs(terms) == pytest.approx({"ck_fall": 10, "ckb_fall": 25}, rel=1e-9, abs=0)

    # p leads to ck and n to ckb
    paths = jitter.Stage("split", [("x", None)], ("p", "n"), (1, -1), "paths")
    terms, _ = jitter.stage_jitter(paths, sides)
    assert fs(terms) == pytest.approx({"ck_fall": 10, "ckb_fall": 25}, rel=1e-9, abs=0)
    terms, _ = jitter.stage_jitter(paths, list(reversed(sides)))
    assert fs(terms) == pytest.approx({"ck_fall": 25, "ckb_fall": 10}, rel=1e-9, abs=0)


def test_a_stage_without_its_measurements_raises():
    stage = jitter.Stage("pair", [("x", None)], ("p", "n"), (1, -1), "sides")
    with pytest.raises(jitter.JitterError):
        jitter.stage_jitter(stage, [measured(1e-4, 1e9, 1e9)])
    with pytest.raises(jitter.JitterError):
        jitter.stage_jitter(stage, [measured(1e-4, 1e9, 1e9), measured(1e-4, 0.0, 1e9)])
    with pytest.raises(jitter.JitterError):
        jitter.combined_jitter([])
