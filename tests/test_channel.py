import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = ROOT / "benches" / "package_ports.sp"

FREQUENCY_STEP = 10e6
FREQUENCY_POINTS = 2000
PULSE_START = 100e-12
EDGE = 40e-12
WIDTH = 500e-12

DECK = """channel pulse and ac response
.include {ports}

vsrc src 0 dc 0 ac 1 pulse(0 1 {start} {edge} {edge} {flat} 100n)

.control
set wr_singlescale
set wr_vecnames
ac lin {points} {fstep} {fstop}
wrdata ac.txt v(out_d)
tran 1p 3n
wrdata tran.txt v(out_d)
.endc

.end
"""


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    folder = tmp_path_factory.mktemp("channel")
    deck = DECK.format(
        ports=PORTS,
        start=PULSE_START,
        edge=EDGE,
        flat=WIDTH - EDGE,
        points=FREQUENCY_POINTS,
        fstep=FREQUENCY_STEP,
        fstop=FREQUENCY_POINTS * FREQUENCY_STEP,
    )
    (folder / "channel.cir").write_text(deck)
    result = subprocess.run(
        [ngspice, "-b", "channel.cir"],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr

    ac = np.loadtxt(folder / "ac.txt", skiprows=1, ndmin=2)
    tran = np.loadtxt(folder / "tran.txt", skiprows=1, ndmin=2)
    assert ac.shape == (FREQUENCY_POINTS, 3), result.stdout + result.stderr
    assert tran.shape[1] == 2 and len(tran) > 1000, result.stdout + result.stderr
    assert np.all(np.isfinite(ac)) and np.all(np.isfinite(tran))

    frequency = ac[:, 0]
    transfer = ac[:, 1] + 1j * ac[:, 2]
    assert np.allclose(np.diff(frequency), FREQUENCY_STEP)
    return frequency, transfer, tran[:, 0], tran[:, 1]


def pulse_spectrum(frequency):
    # trapezoid as a box of the 50% width convolved with a unit box of the edge time
    centre = PULSE_START + EDGE + (WIDTH - EDGE) / 2
    return (
        WIDTH
        * np.sinc(frequency * WIDTH)
        * np.sinc(frequency * EDGE)
        * np.exp(-2j * np.pi * frequency * centre)
    )


def pulse_response(frequency, transfer, times, samples=100000):
    step = frequency[1] - frequency[0]
    grid = np.concatenate([[0.0], frequency])

    # the first point (10 MHz) stands in for dc
    gains = np.concatenate([[transfer[0].real], transfer])

    spectrum = np.zeros(samples // 2 + 1, complex)
    spectrum[: len(grid)] = gains * pulse_spectrum(grid)
    waveform = np.fft.irfft(spectrum, samples) * samples * step
    grid_times = np.arange(samples) / (samples * step)
    return np.interp(times, grid_times, waveform)


def half_crossing(times, values):
    level = values.max() / 2
    index = int(np.argmax(values >= level))
    assert index > 0
    return times[index - 1] + (level - values[index - 1]) * (
        times[index] - times[index - 1]
    ) / (values[index] - values[index - 1])


def disagreements(times, simulated, reference):
    peak = reference.max()
    found = []
    if abs(simulated.max() - peak) > 0.02 * peak:
        found.append("peak")
    if np.sqrt(np.mean((simulated - reference) ** 2)) > 0.02 * peak:
        found.append("rms")
    if abs(times[simulated.argmax()] - times[reference.argmax()]) > 10e-12:
        found.append("peak time")
    if abs(half_crossing(times, simulated) - half_crossing(times, reference)) > 5e-12:
        found.append("rise time")
    return found


def test_loss_at_1ghz(responses):
    frequency, transfer, _, _ = responses
    index = int(np.argmin(abs(frequency - 1e9)))
    assert frequency[index] == pytest.approx(1e9)
    loss = -20 * np.log10(abs(2 * transfer[index]))
    assert 2.4 <= loss <= 2.6


def test_pulse_matches_inverse_fft(responses):
    frequency, transfer, times, simulated = responses
    reference = pulse_response(frequency, transfer, times)
    assert simulated.max() > 0.3
    assert disagreements(times, simulated, reference) == []


def test_comparison_catches_gain_and_delay_errors(responses):
    frequency, transfer, times, simulated = responses
    reference = pulse_response(frequency, transfer, times)
    assert "peak" in disagreements(times, simulated, 0.5 * reference)
    assert "peak" in disagreements(times, 0.5 * simulated, reference)

    # a second trip down the 40 ps line
    delayed = np.interp(times - 40e-12, times, reference, left=0.0)
    assert "rise time" in disagreements(times, simulated, delayed)
    assert "rise time" in disagreements(times, delayed, simulated)
