"""Receiver post script tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahrix.prbs import prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "post" / "receiver.py"
VDD = 1.8
UI = 0.4e-9
T0 = 2e-6
DONE = 1.6107e-6
EDGE = 60e-12
DELAY = 0.3
LOW, HIGH, VREF = 0.3, 1.5, 0.9
CODE = 26
END = 2.4e-6
SHIFTS = {201: 0.05, 300: -0.05}


def write_record(path, done=DONE):
    """Write an rx.dat of linear edges DELAY UI after the 2.5 Gb/s grid, two of them moved by SHIFTS."""
    bits = prbs7(381)
    times, levels = [0.0, T0], [LOW, LOW]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = T0 + (k + DELAY + SHIFTS.get(k, 0.0)) * UI
            times += [centre - EDGE / 2, centre + EDGE / 2]
            levels += [HIGH if bits[k - 1] else LOW, HIGH if bits[k] else LOW]
    times.append(END)
    levels.append(levels[-1])

    # Add done's edge and the code after it
    grid = np.unique(np.concatenate([times, [done - 50e-12, done + 50e-12]]))
    rx_out = np.interp(grid, times, levels)
    done_level = np.interp(grid, [0, done - 50e-12, done + 50e-12, END], [0, 0, VDD, VDD])
    columns = [grid, rx_out, np.full(grid.shape, VREF), done_level]
    columns += [np.full(grid.shape, VDD * ((CODE >> bit) & 1)) for bit in range(5, -1, -1)]
    header = "time v(rx_out) v(xtop.xrx.vref) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.12e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.fixture
def folder(tmp_path):
    write_record(tmp_path / "rx.dat")
    return tmp_path


def test_known_record_at_2g5(folder):
    print("post script on a 2.5 Gb/s record with two edges moved by 0.05 UI either way")
    shutil.copy(CASES / "stimulus_2g5.txt", folder / "stimulus.txt")
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 0
    assert figures["dj_ui"] == pytest.approx(0.1, abs=0.002)
    assert figures["cal_time_ns"] == pytest.approx((DONE - 300e-9) * 1e9, abs=0.05)
    assert figures["cal_code"] == CODE
    assert figures["latency_ui"] == 0
    assert figures["eye_offset_ui"] == pytest.approx((DELAY + 0.5) % 1.0, abs=0.01)


def test_ui_twice_too_long_reads_errors(folder):
    print("post script on the same record with the 1.25 Gb/s stimulus")
    shutil.copy(CASES / "stimulus_1g25.txt", folder / "stimulus.txt")
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] > 50


@pytest.mark.parametrize("case, message", [
    (None, "no such file"),
    ("stimulus_garbled.txt", "not a number"),
    ("stimulus_no_ui.txt", "missing prbs_ui"),
    ("stimulus_short.txt", "254 bits"),
])
def test_bad_stimulus_fails(folder, case, message):
    print(f"post script with stimulus {case}, which must fail")
    if case:
        shutil.copy(CASES / case, folder / "stimulus.txt")
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert "bit_errors" not in figures


def test_done_after_data_fails(tmp_path):
    print("post script on a record whose calibration ends after the data started")
    write_record(tmp_path / "rx.dat", done=T0 + 10e-9)
    shutil.copy(CASES / "stimulus_2g5.txt", tmp_path / "stimulus.txt")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "after the data started" in result.stderr
    assert not figures


def test_done_before_reset_release_fails(tmp_path):
    print("post script on a record whose done rises at 250 ns, before the reset's release at 300 ns")
    write_record(tmp_path / "rx.dat", done=250e-9)
    shutil.copy(CASES / "stimulus_2g5.txt", tmp_path / "stimulus.txt")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "before the reset's release at 300 ns" in result.stderr
    assert not figures


def test_done_soon_after_release_gives_its_time(tmp_path):
    print("post script on a record whose done rises at 310 ns, after the release and before the data")
    write_record(tmp_path / "rx.dat", done=310e-9)
    shutil.copy(CASES / "stimulus_2g5.txt", tmp_path / "stimulus.txt")
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cal_time_ns"] == pytest.approx(10.0, abs=0.05)
    assert figures["cal_code"] == CODE
    assert figures["bit_errors"] == 0
