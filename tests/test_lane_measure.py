import sys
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


def test_choose_code_linear_table():
    table = np.arange(lane.CODES) * 10e-12 + 1e-9
    code = lane.choose_code(100e-12, table)
    added = table[code] - table[0]
    assert np.mod(100e-12 + added, lane.UI) == pytest.approx(lane.UI / 2, abs=5e-12)
    assert code == 65


def test_choose_code_follows_a_bent_table():
    steps = np.linspace(8e-12, 20e-12, lane.CODES - 1)
    table = np.concatenate([[0.0], np.cumsum(steps)])
    first = 300e-12
    code = lane.choose_code(first, table)
    assert np.mod(first + table[code], lane.UI) == pytest.approx(lane.UI / 2, abs=12e-12)


def test_choose_code_fails_without_range():
    table = np.zeros(lane.CODES)
    with pytest.raises(lane.BenchError):
        lane.choose_code(100e-12, table)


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
