"""Datasheet generator tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402
from datasheet import (DatasheetError, model_section, read_summary, read_values, result_rows,  # noqa: E402
                       run_record, worst)
from nahrix import model  # noqa: E402
from nahrix.prbs import prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 1.6075e-9
EDGE = 100e-12
LOW, HIGH, VTH = 0.2, 1.4, 0.8
START = 10e-9
COUNT = 127
DELAY = 0.3


def edges(bits, delay, step=UI / 50):
    """Return (t, v) of linear edges centred delay UI after each bit boundary."""
    levels = [HIGH if bit else LOW for bit in bits]
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            boundary = START + (k + delay) * UI
            times += [boundary - EDGE / 2, boundary + EDGE / 2]
            values += [levels[k - 1], levels[k]]
    t = np.arange(0.0, START + (len(bits) + 2) * UI, step)
    return t, np.interp(t, times, values)


def test_eye_folding():
    print("folding a PRBS7 record with edges 0.3 UI after the bit grid")
    bits = prbs7(COUNT + 2)
    t, v = edges(bits, DELAY)
    phase = plots.crossing_phase(t, v, VTH, START, UI, COUNT)
    assert phase == pytest.approx(DELAY, abs=0.01)

    # Mid-eye lies at 1 UI, the crossings at 0.5 and 1.5 UI
    traces = plots.eye_traces(t, v, START, UI, COUNT, phase)
    assert len(traces) > COUNT - 4
    assert plots.eye_opening(traces, VTH) == pytest.approx(HIGH - LOW, abs=1e-6)
    for position in (0.5, 1.5):
        values = [np.interp(position, trace_phase, voltage) for trace_phase, voltage in traces]
        assert min(abs(value - VTH) for value in values) < 0.02
    moving = [trace for trace in traces if np.ptp(np.interp([0.9, 1.1], *trace)) > 0.1]
    assert not moving

    # A fold half a UI off puts the crossings at mid-eye
    assert plots.eye_opening(plots.eye_traces(t, v, START, UI, COUNT, phase + 0.5), VTH) < 0.1


def test_eye_of_a_short_record_fails():
    print("folding a record that ends before the scored bits")
    t, v = edges(prbs7(20), DELAY)
    with pytest.raises(ValueError):
        plots.eye_traces(t, v, START + 40 * UI, UI, COUNT, DELAY)


def test_code_numbers():
    print("reading codes from bit columns, most significant first")
    columns = [[1.8, 0.0], [0.0, 0.0], [1.8, 1.8], [0.0, 1.8], [1.8, 0.0], [1.8, 1.8]]
    assert list(plots.code_numbers(columns, 0.9)) == [43, 13]
    assert list(plots.code_numbers(columns[::-1], 0.9)) == [53, 44]


def test_dac_linearity():
    print("DNL of a transfer with one wide step")
    current = np.arange(64) * 0.5e-6 + 2e-6
    current[32:] += 0.3e-6
    lsb, dnl = model.linearity(current)
    assert lsb == pytest.approx(31.8e-6 / 63)
    assert dnl[31] == pytest.approx(0.8e-6 / lsb - 1)
    assert dnl[0] == pytest.approx(0.5e-6 / lsb - 1)
    assert np.sum(dnl) == pytest.approx(0, abs=1e-12)
    _, ideal = model.linearity(np.arange(64) * 0.5e-6)
    assert np.allclose(ideal, 0)
    with pytest.raises(ValueError):
        model.linearity(np.full(64, 1e-6))


def test_worst_in_both_orders():
    print("picking the figure nearest its limit")
    values = [(693.5, "ss_cold"), (1008.9, "tt"), (717.8, "ss_cold_low_r")]
    for order in (values, values[::-1]):
        assert worst(order, minimum=450) == (693.5, "ss_cold")
        assert worst(order, maximum=2000) == (1008.9, "tt")
    window = [(0.075, "ss_cold"), (-0.12, "ss_hot"), (0.001, "ss_cold_low_r")]
    for order in (window, window[::-1]):
        assert worst(order, minimum=-0.15, maximum=0.15) == (-0.12, "ss_hot")
    assert worst(values) is None


def test_values_are_read():
    print("reading a values.csv")
    values = read_values(CASES / "datasheet_values.csv")
    assert values["bandwidth"] == [(1008.91, "tt", "MHz", "schematic"), (693.5, "ss_cold", "MHz", "schematic")]
    assert values["core_bandwidth"][0][3] == "layout"


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "datasheet_values_header.csv",
                                  "datasheet_values_short.csv", "datasheet_values_missing.csv"])
def test_bad_values_fail(name):
    print(f"reading {name}")
    with pytest.raises(DatasheetError):
        read_values(CASES / name)


def test_missing_values_stop_the_script(tmp_path):
    print("running the generator on a folder with no sign-off run")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--runs", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "run `make signoff` first" in result.stderr
    assert not list(tmp_path.iterdir())


def test_summary_checks():
    print("reading a model summary with a key left out, and a missing one")
    with pytest.raises(DatasheetError, match="ber_10u.worst"):
        read_summary(CASES / "datasheet_summary_partial.json")
    with pytest.raises(DatasheetError, match="not a finite number"):
        read_summary(CASES / "datasheet_summary_text.json")
    with pytest.raises(DatasheetError, match="make yield"):
        read_summary(CASES / "datasheet_summary_missing.json")


def test_rows_without_a_figure(tmp_path):
    print("listing rows that the run holds no figure for")
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "datasheet_values.csv", tmp_path / "spec" / "values.csv")
    pending = {"nahrix:spec:noise": "not built"}
    lines = {line[0]: line for line in result_rows("nahrix", run_record(tmp_path), pending)}
    assert lines["bandwidth"][2:5] == ["693.5", "MHz", "ss_cold"]
    assert lines["bandwidth"][6] == "met"
    assert lines["noise"][2] == "not run" and lines["noise"][6] == "not built"
    assert lines["transimpedance"][2] == "not run" and lines["transimpedance"][6] == "no figure in the run"


def test_model_table():
    print("writing the model table from a summary")
    summary = read_summary(CASES / "datasheet_summary.json")
    text = "\n".join(model_section(summary, CASES / "datasheet_summary.json", "commit 0000000"))
    assert "| ss_hot | 0.95 | 0.4 | 1.6 | 0 | 1e-15 | 1e-12 | 1e-09 |" in text
    assert "from the Python model" in text
