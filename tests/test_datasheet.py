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
from datasheet import (ROOT as TREE, DatasheetError, check_portable, model_section, read_summary,  # noqa: E402
                       read_values, result_rows, run_record, run_table, status_summary, worst)
from nahrix import model  # noqa: E402
from nahrix.eye import mid_eye_errors, sent_eye_opening  # noqa: E402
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
    middle = np.array([np.interp(1.0, trace_phase, voltage) for trace_phase, voltage in traces])
    assert set(np.round(middle, 6)) == {LOW, HIGH}
    for position in (0.5, 1.5):
        values = [np.interp(position, trace_phase, voltage) for trace_phase, voltage in traces]
        assert min(abs(value - VTH) for value in values) < 0.02
    moving = [trace for trace in traces if np.ptp(np.interp([0.9, 1.1], *trace)) > 0.1]
    assert not moving

    # A fold half a UI off puts the crossings at mid-eye
    shifted = plots.eye_traces(t, v, START, UI, COUNT, phase + 0.5)
    assert min(abs(np.interp(1.0, trace_phase, voltage) - VTH) for trace_phase, voltage in shifted) < 0.02


def sent_opening(t, v, sent):
    eye = mid_eye_errors(t, v, VTH, START, UI, sent, 4)
    return sent_eye_opening(t, v, START, UI, sent, eye.offset_ui, eye.latency_ui)


def test_eye_opening_by_the_sent_bits():
    print("opening of a clean, an inverted and a closed PRBS7 eye")
    bits = prbs7(COUNT + 4)
    sent = bits[:COUNT]
    t, v = edges(bits, DELAY)
    assert sent_opening(t, v, sent) == pytest.approx(HIGH - LOW, abs=1e-6)

    # Every bit received inverted: the eye reads closed by its whole swing
    t, v = edges([1 - bit for bit in bits], DELAY)
    assert sent_opening(t, v, sent) == pytest.approx(LOW - HIGH, abs=1e-6)

    # One sent one that stays 0.1 V below the zeros closes the eye, though its level looks like a zero
    ones = [index for index, bit in enumerate(sent) if bit]
    t, v = edges(bits, DELAY)
    mid = START + (ones[40] + DELAY + 0.5) * UI
    v = np.where(np.abs(t - mid) < 0.3 * UI, LOW - 0.1, v)
    assert sent_opening(t, v, sent) == pytest.approx(-0.1, abs=1e-6)

    # And one sent zero lifted to 0.5 V leaves 0.9 V
    zeros = [index for index, bit in enumerate(sent) if not bit]
    t, v = edges(bits, DELAY)
    mid = START + (zeros[7] + DELAY + 0.5) * UI
    v = np.where(np.abs(t - mid) < 0.3 * UI, 0.5, v)
    assert sent_opening(t, v, sent) == pytest.approx(HIGH - 0.5, abs=1e-6)


def test_eye_opening_refuses_a_short_record_or_one_symbol():
    print("opening of a record cut before its last bit, and of sent bits of one symbol")
    bits = prbs7(COUNT + 4)
    t, v = edges(bits, DELAY)
    with pytest.raises(ValueError):
        sent_eye_opening(t, v, START, UI, bits[:COUNT], 0.8, COUNT)
    with pytest.raises(ValueError):
        sent_eye_opening(t, v, START, UI, [1] * 20, 0.8, 0)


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


def run_folder(tmp_path, values, report=None):
    (tmp_path / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    if report:
        shutil.copy(CASES / report, tmp_path / "report.json")
    return run_record(tmp_path)


def statuses(run, pending=None):
    lines = result_rows("cases", run, pending or {}, CASES / "datasheet_config.toml")
    return {line[0]: line for line in lines}


def test_status_comes_from_the_report(tmp_path):
    print("rows of a complete run that the report passes")
    lines = statuses(run_folder(tmp_path, "datasheet_run_values.csv", "datasheet_report_pass.json"))
    assert {name: line[6] for name, line in lines.items()} == {
        "bandwidth": "met", "dac_step_mismatch": "met", "offset_sigma": "met", "logic_bench": "met",
        "noise": "no figure in the run"}
    assert lines["bandwidth"][2:5] == ["693.5", "MHz", "ss_cold"]
    assert lines["dac_step_mismatch"][2:5] == ["0.703", "uA", "ff_cold sample 2"]


def test_failed_row_with_values_inside_its_limit(tmp_path):
    print("rows that the report fails or leaves out, with every value inside its limit")
    lines = statuses(run_folder(tmp_path, "datasheet_run_values.csv", "datasheet_report_fail.json"))
    assert lines["bandwidth"][6] == "not met"
    assert lines["dac_step_mismatch"][6] == "met"
    assert lines["logic_bench"][6] == "not judged by the run"


def test_missing_corner_or_sample_is_incomplete(tmp_path):
    print("rows that lack a corner or a sample, passed by the report")
    lines = statuses(run_folder(tmp_path, "datasheet_run_values_partial.csv", "datasheet_report_pass.json"))
    assert lines["bandwidth"][6] == "incomplete, no value at ff_cold"
    assert lines["dac_step_mismatch"][6] == "incomplete, no value at ss_cold sample 2"
    assert lines["offset_sigma"][6] == "incomplete, no value at tt"
    assert lines["logic_bench"][6] == "met"


def test_statistic_over_the_samples(tmp_path):
    print("a sigma row written as one figure over its samples, as signoff writes it")
    lines = statuses(run_folder(tmp_path / "whole", "datasheet_run_values_statistic.csv", "datasheet_report_pass.json"))
    assert lines["offset_sigma"][6] == "met"
    assert lines["offset_sigma"][2:5] == ["1.51", "uA", "tt err_max=1.5u, sigma of 2 samples"]
    print("the same row over one of its two samples")
    lines = statuses(run_folder(tmp_path / "short", "datasheet_run_values_statistic_short.csv",
                                "datasheet_report_pass.json"))
    assert lines["offset_sigma"][6] == "incomplete, no value at tt sample 2"


def test_incomplete_and_failed(tmp_path):
    print("a failed row that also lacks a corner")
    lines = statuses(run_folder(tmp_path, "datasheet_run_values_partial.csv", "datasheet_report_fail.json"))
    assert lines["bandwidth"][6] == "incomplete, no value at ff_cold (not met)"


def test_bandwidth_at_two_of_five_corners(tmp_path):
    print("the receiver's bandwidth row with two of its five corners, passed by the report")
    lines = {line[0]: line for line in result_rows(
        "nahrix", run_folder(tmp_path, "datasheet_values.csv", "datasheet_report_pass.json"), {})}
    assert lines["bandwidth"][6] == "incomplete, no value at ss_cold_low_r; ss_hot; ff_cold"
    assert lines["transimpedance"][2] == "not run"


def test_rows_without_a_report(tmp_path):
    print("rows of a run that left no report, and of one that judged no row")
    lines = statuses(run_folder(tmp_path / "none", "datasheet_run_values.csv"))
    assert {line[6] for name, line in lines.items() if name != "noise"} == {"no sign-off report"}
    lines = statuses(run_folder(tmp_path / "lvs", "datasheet_run_values.csv", "datasheet_report_lvs_only.json"))
    assert lines["bandwidth"][6] == "not judged by the run"


@pytest.mark.parametrize("name", ["datasheet_report_cut.json", "datasheet_report_nameless.json"])
def test_garbled_report_fails(tmp_path, name):
    print(f"reading {name}")
    with pytest.raises(DatasheetError):
        run_folder(tmp_path, "datasheet_run_values.csv", name)


def test_pending_reason_stays_beside_a_missed_row(tmp_path):
    print("a failed row on the pending list")
    run = run_folder(tmp_path, "datasheet_run_values.csv", "datasheet_report_fail.json")
    lines = statuses(run, {"cases:spec:bandwidth": "ac bench being redrawn"})
    assert lines["bandwidth"][6] == "not met, pending (ac bench being redrawn)"


def test_status_counts():
    print("counting rows by status")
    assert status_summary(["met", "not met", "incomplete, no value at tt", "met, gates nothing",
                           "no sign-off report"]) == "Of the 5 rows, 2 met, 1 not met, 1 incomplete, 1 without a verdict."


def test_page_names_no_folder_of_the_machine(tmp_path):
    print("run folders inside and outside the tree, as the page prints them")
    records = {"nahrix": {"folder": TREE / "build" / "signoff" / "nahrix", "time": "", "verdict": "SIGNOFF PASS",
                          "changed": []},
               "rx_core": {"folder": tmp_path / "runs" / "rx_core", "time": "", "verdict": "SIGNOFF PASS",
                           "changed": None}}
    text = "\n".join(run_table(records))
    assert "`build/signoff/nahrix`" in text and "`rx_core`" in text
    assert str(TREE) not in text and str(tmp_path) not in text
    check_portable(text)
    with pytest.raises(DatasheetError):
        check_portable(f"read from {TREE}/build/yield/summary.json")
    with pytest.raises(DatasheetError):
        check_portable(f"read from {Path.home()}/summary.json")


def test_model_table_names_no_folder(tmp_path):
    print("the model section with a summary outside the tree")
    shutil.copy(CASES / "datasheet_summary.json", tmp_path / "summary.json")
    text = "\n".join(model_section(read_summary(tmp_path / "summary.json"), tmp_path / "summary.json", "commit 0"))
    check_portable(text)
    assert str(tmp_path) not in text


def test_model_table():
    print("writing the model table from a summary")
    summary = read_summary(CASES / "datasheet_summary.json")
    text = "\n".join(model_section(summary, CASES / "datasheet_summary.json", "commit 0000000"))
    assert "| ss_hot | 0.95 | 0.4 | 1.6 | 0 | 1e-15 | 1e-12 | 1e-09 |" in text
    assert "from the Python model" in text
