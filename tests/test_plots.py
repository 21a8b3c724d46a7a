import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import plot_data  # noqa: E402
import slicer_resolution  # noqa: E402
import training_trace  # noqa: E402
from plot_data import PlotError  # noqa: E402

UI = 0.5e-9

BATHTUB = """# bathtub at slow
# slicer rise
offset_ui log10_ber
-0.1 -3.5
0.0 -12.25

# slicer fall
-0.1 -4
0.0 -11
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# tables

def test_blocks_take_their_names_and_skip_the_header(tmp_path):
    title, blocks = plot_data.read_blocks(write(tmp_path, "b.txt", BATHTUB), ("offset_ui", "log10_ber"))
    assert title == "bathtub at slow"
    assert [name for name, _ in blocks] == ["slicer rise", "slicer fall"]
    assert blocks[0][1].tolist() == [[-0.1, -3.5], [0.0, -12.25]]
    assert blocks[1][1].shape == (2, 2)


def test_a_block_without_a_name_is_numbered(tmp_path):
    _, blocks = plot_data.read_blocks(write(tmp_path, "b.txt", "1 2\n3 4\n\n5 6\n"), ("a", "b"))
    assert [name for name, _ in blocks] == ["block 1", "block 2"]


def test_words_read_as_nan(tmp_path):
    path = write(tmp_path, "r.txt", "# resolution\n# input_mv even+ even- odd+ odd-\n"
                 "0.01 unresolved 400 unresolved 410\n1 334.2 335 336 337.5\n")
    title, inputs, decisions = slicer_resolution.read_resolution(path)
    assert inputs.tolist() == [0.01, 1.0]
    assert np.isnan(decisions[0, 0]) and decisions[0, 1] == 400 and np.isnan(decisions[0, 2])
    assert decisions[1].tolist() == [334.2, 335, 336, 337.5]


@pytest.mark.parametrize("text", [
    "1 2\n3 x\n",
    "1 2\n3\n",
    "1 2\n3 4 5\n",
    "1 2\n3 inf\n",
    "1 2\nnan 4\n",
    "1 2\nunresolved 4\n",
    "# only a comment\n",
    "",
    "a b\nb a\n1 2\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(PlotError):
        plot_data.read_blocks(write(tmp_path, "g.txt", text), ("a", "b"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_data.read_blocks(tmp_path / "none.txt", ("a", "b"))


@pytest.mark.parametrize("text", ["# r\n0.01 unresolved unresolved unresolved unresolved\n",
                                  "# r\n0 100 100 100 100\n", "# r\nunresolved 100 100 100 100\n",
                                  "# r\n1 2 2 2 2\n\n3 4 4 4 4\n", "# r\n1 2\n"])
def test_resolution_without_a_usable_input_fails(tmp_path, text):
    with pytest.raises(PlotError):
        slicer_resolution.read_resolution(write(tmp_path, "r.txt", text))


# waveforms

def test_waveform_reads_two_columns(tmp_path):
    time, value = plot_data.read_waveform(write(tmp_path, "w.dat", "0 1\n1e-12 -2\n2e-12 3\n"))
    assert time.tolist() == [0, 1e-12, 2e-12]
    assert value.tolist() == [1, -2, 3]


@pytest.mark.parametrize("text", ["0 1\n1e-12 text\n", "0 1\n0 2\n", "0 1 2\n1 2 3\n", "0 1\n", "0 1\n1 nan\n",
                                  "0 1\n1\n"])
def test_garbled_waveform_fails(tmp_path, text):
    with pytest.raises(PlotError):
        plot_data.read_waveform(write(tmp_path, "w.dat", text))


# parameter files

PARAMS = "# run of the blocks bench\ncorner = slow\ncode_delay_s = 0 1e-12 2e-12\nother = 3\n"


def test_keys_read_and_checked(tmp_path):
    path = write(tmp_path, "p.txt", PARAMS)
    values = plot_data.read_keys(path, ("corner", "code_delay_s"))
    assert values["corner"] == ["slow"]
    assert plot_data.read_numbers(path, "code_delay_s", values).tolist() == [0, 1e-12, 2e-12]


@pytest.mark.parametrize("text", [
    PARAMS.replace("# run of the blocks bench\n", ""),
    PARAMS + "corner = fast\n",
    PARAMS.replace("corner = slow\n", ""),
    PARAMS + "garbled line\n",
])
def test_garbled_parameter_file_fails(tmp_path, text):
    with pytest.raises(PlotError):
        plot_data.read_keys(write(tmp_path, "p.txt", text), ("corner", "code_delay_s"))


def test_non_numeric_code_table_fails(tmp_path):
    path = write(tmp_path, "p.txt", PARAMS.replace("2e-12", "2e-12x"))
    with pytest.raises(PlotError):
        plot_data.read_numbers(path, "code_delay_s", plot_data.read_keys(path, ("code_delay_s",)))


# the lane's eye window

def test_lane_window_is_whole_uis_after_the_compared_bits():
    ui, start, end = plot_data.lane_window(1e-6)
    assert ui == UI
    assert start == pytest.approx(42e-9)
    assert end == pytest.approx(189e-9)
    assert (end - start) / ui == pytest.approx(round((end - start) / ui))


def test_lane_window_fails_on_a_short_record():
    with pytest.raises(PlotError):
        plot_data.lane_window(150e-9)


def test_fold_puts_the_centre_at_one_ui():
    time = np.arange(0, 40 * UI, 1e-12)
    wave = np.sin(np.pi * (time - 0.3 * UI) / UI)
    phase, folded = plot_data.fold(time, wave, UI, 2 * UI, 38 * UI, 0.8)
    crossings = phase[:-1][np.sign(folded[:-1]) * np.sign(folded[1:]) < 0]
    assert np.allclose(np.sort(np.unique(np.round(crossings, 2))), [0.5, 1.5], atol=0.01)
    assert np.isnan(folded).sum() == 18


def test_eye_measure_on_a_square_nrz(tmp_path):
    # bits 0110 repeated with 20 ps edges centred on the bit boundaries: 200 mV, crossings at phase 0
    levels = np.where(np.array([0, 1, 1, 0] * 16) == 1, 0.1, -0.1)
    knots = [(0.0, levels[0])]
    for bit in range(1, len(levels)):
        knots += [(bit * UI - 10e-12, levels[bit - 1]), (bit * UI + 10e-12, levels[bit])]
    time = np.arange(0, 64 * UI, 1e-12)
    wave = np.interp(time, *zip(*knots))
    path = tmp_path / "nrz.dat"
    np.savetxt(path, np.column_stack([time, wave]))
    eye = plot_data.measure_eye(path, UI, 8 * UI, 56 * UI)
    assert eye["eye_height_mv"] == pytest.approx(200, abs=1)
    assert eye["eye_center_ui"] == pytest.approx(0.5, abs=0.03)


def test_eye_measure_fails_on_a_garbled_file(tmp_path):
    path = write(tmp_path, "bad.dat", "0 1\n1e-12 x\n")
    with pytest.raises(PlotError):
        plot_data.measure_eye(path, UI, 0, 20 * UI)


# the run behind a figure

def test_run_record_names_the_run(tmp_path):
    write(tmp_path, "run.txt", "command = signoff run signoff/robslip.toml\ncommit = c0fedb1\n")
    assert plot_data.provenance(tmp_path) == "signoff run signoff/robslip.toml, commit c0fedb1"


def test_incomplete_run_record_fails(tmp_path):
    write(tmp_path, "run.txt", "command = signoff run signoff/robslip.toml\n")
    with pytest.raises(PlotError):
        plot_data.provenance(tmp_path)


def test_folder_of_no_run_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_data.provenance(tmp_path)


def test_signoff_folders_give_their_command(tmp_path):
    environment = ["-c", "user.name=robslip", "-c", "user.email=robslip@localhost"]
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    write(tmp_path, "file.txt", "x\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "file.txt"], check=True)
    subprocess.run(["git", "-C", str(tmp_path), *environment, "commit", "-q", "-m", "x"], check=True)
    commit = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short=7", "HEAD"], check=True,
                            capture_output=True, text=True).stdout.strip()

    sim = tmp_path / "build" / "signoff" / "robslip.sim.lane" / "spec" / "lane" / "slow"
    run = tmp_path / "build" / "signoff" / "robslip" / "spec" / "lane" / "typical"
    for folder in (sim, run):
        folder.mkdir(parents=True)
    assert plot_data.provenance(sim) == f"signoff sim signoff/robslip.toml lane --corner slow, commit {commit}"
    assert plot_data.provenance(run) == f"signoff run signoff/robslip.toml (lane at typical), commit {commit}"


# training trace

TRACE = """# lane_trace --params p.txt --offset 5, corner typical
# word_clock time_s dly slips skp up state
0 1.1e-07 127 0 0 0 -1
1 1.2e-07 126 0 0 0 2
2 1.3e-07 126 1 1 0 3
3 1.4e-07 126 1 1 1 4
"""


def test_trace_reads_its_columns(tmp_path):
    title, columns = training_trace.read_trace(write(tmp_path, "t.txt", TRACE))
    assert title.startswith("lane_trace --params p.txt")
    assert columns["dly"].tolist() == [127, 126, 126, 126]
    assert columns["state"].tolist() == [-1, 2, 3, 4]
    assert training_trace.spans(columns["word_clock"], columns["state"]) == [(0, 0, -1), (1, 1, 2), (2, 2, 3),
                                                                            (3, 3, 4)]


@pytest.mark.parametrize("old, new", [("2 1.3e-07", "3 1.3e-07"), ("126 1 1 1 4", "128 1 1 1 4"),
                                      ("1 1 0 3", "1 1 0 7"), ("0 0 0 2", "0 0 x 2"), ("127 0 0 0 -1", "127 0 0 0")])
def test_garbled_trace_fails(tmp_path, old, new):
    with pytest.raises(PlotError):
        training_trace.read_trace(write(tmp_path, "t.txt", TRACE.replace(old, new, 1)))
