import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402

HEADER = """* run at ss, 1.71 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include models.spice
.option seed=1
.temp -40.0
.param vdd=1.71
.param vddq=0.475
"""


def test_sample_header_switches_mismatch_on_with_its_own_seed():
    kept, vdd, vddq = mismatch.without_supplies(HEADER)
    assert (vdd, vddq) == ("1.71", "0.475")
    text = mismatch.sample_header(kept, 7)
    lines = text.splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".param MC_MM_SWITCH=0" not in lines
    assert ".param mismatch_factor=1" in lines
    assert ".param MC_PR_SWITCH=0" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=7"]
    assert not any(line.startswith(".param vdd") for line in lines)
    assert lines.index(".param MC_MM_SWITCH=1") < lines.index(".include models.spice")


def test_header_without_the_switch_fails():
    with pytest.raises(mismatch.SampleError):
        mismatch.sample_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 1)


def test_statistics_of_known_samples():
    # mean 2, sample sigma sqrt(10 / 3) from (-1, 1, 3, 5)
    result = mismatch.statistics([-1.0, 1.0, 3.0, 5.0])
    assert result["mean"] == pytest.approx(2.0, rel=1e-12, abs=0)
    assert result["sigma"] == pytest.approx((20 / 3) ** 0.5, rel=1e-12, abs=0)
    assert result["three_sigma"] == pytest.approx(3 * (20 / 3) ** 0.5, rel=1e-12, abs=0)
    assert result["bound"] == pytest.approx(2.0 + 3 * (20 / 3) ** 0.5, rel=1e-12, abs=0)

    # a negative mean counts by its size
    negative = mismatch.statistics([1.0, -1.0, -3.0, -5.0])
    assert negative["bound"] == pytest.approx(result["bound"], rel=1e-12, abs=0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_statistics_without_enough_samples_fail(values):
    with pytest.raises(mismatch.SampleError):
        mismatch.statistics(values)


def test_duty_copy_reads_four_periods_after_a_settled_start():
    title, body = mismatch.duty_body()
    assert title.startswith("clk_rx duty")
    assert "tran 10p 24n" in body and "tran 10p 35n" not in body
    assert "let start = 16n" in body and "let cycles = 4" in body
    assert "from=25n" not in body
    assert ".ic v(xdut.ref)=PAD_START v(xdut.mean)=PAD_START" in body
    deck = mismatch.sample_deck(title, body, "h.spice", "c.spice", 1.71, 0.475)
    assert "PAD_START" not in deck
    assert ".ic v(xdut.ref)=0.11875 v(xdut.mean)=0.11875" in deck
    assert deck.splitlines()[1:4] == [".include h.spice", ".include c.spice", ".param vdd=1.71 vddq=0.475"]


@pytest.mark.parametrize("output", ["", "offset_mv = garbled\n", "offset_mv = nan\n", "offset = 3\n"])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(mismatch.SampleError):
        mismatch.printed(output, "offset_mv", "sample_slicer_1")
    assert mismatch.printed("offset_mv = -3.0\noffset_mv = 2.5\n", "offset_mv", "run") == 2.5
