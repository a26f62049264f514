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

import datasheet_runs  # noqa: E402
import plots  # noqa: E402
from datasheet_document import check_portable, model_section, rate_table, read_rates, run_table, \
    status_summary  # noqa: E402
from datasheet_results import ROOT as TREE, DatasheetError, load_rows, read_summary, read_values, result_rows, \
    run_record, worst  # noqa: E402
from datasheet_runs import Simulation, read_calibration, read_eye, simulate  # noqa: E402
from nahrix import model  # noqa: E402
from nahrix.eye import mid_eye_errors, sent_eye_opening  # noqa: E402
from nahrix.prbs import prbs7, read_parameters  # noqa: E402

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


# Receiver records decoded by their own stimulus

EYE_CASE = CASES / "datasheet_eye_seed35"
EYE_LOW, EYE_HIGH, EYE_VREF = 0.2, 1.6, 0.9
EYE_DELAY = 1.3
EYE_TAIL = 8


def nrz_record(stimulus):
    """Return a wrdata record of rx_out for a stimulus: 100 ps edges EYE_DELAY UI after each bit boundary.

    tests/cases/datasheet_eye_seed35/rx.dat is this function's output for the stimulus.txt beside it.
    """
    bits = prbs7(stimulus.bits, stimulus.seed)
    levels = [EYE_HIGH if bit else EYE_LOW for bit in bits]
    points = [(stimulus.t0 - stimulus.ui, levels[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = stimulus.t0 + (index + EYE_DELAY) * stimulus.ui
            points += [(boundary - EDGE / 2, levels[index - 1]), (boundary + EDGE / 2, levels[index])]
    points.append((stimulus.t0 + (stimulus.bits + EYE_TAIL) * stimulus.ui, levels[-1]))
    rows = [" time v(rx_out) v(xtop.xrx.vref)"]
    rows += [f" {time:.10e} {level:.10e} {EYE_VREF:.10e}" for time, level in points]
    return "\n".join(rows) + "\n"


def test_eye_case_is_its_generators_output():
    print("comparing the committed seed 0x35 record with nrz_record()")
    stimulus = read_parameters(EYE_CASE / "stimulus.txt")
    assert (stimulus.seed, stimulus.ui) == (0x35, 0.4e-9)
    assert (EYE_CASE / "rx.dat").read_text() == nrz_record(stimulus)


def test_eye_is_decoded_with_the_seed_of_its_stimulus():
    print("decoding a 2.5 Gb/s record sent from seed 0x35")
    eye = read_eye(EYE_CASE)
    assert eye.stimulus.seed == 0x35
    assert eye.errors == 0
    assert eye.opening == pytest.approx(EYE_HIGH - EYE_LOW, abs=0.01)
    assert eye.threshold == pytest.approx(EYE_VREF)
    assert len(eye.traces) > 240

    # The generator's default seed reads the same record as closed, so the case tells the two apart
    t, v = edges_of(EYE_CASE / "rx.dat")
    start = eye.stimulus.t0 + 127 * eye.stimulus.ui
    sent = prbs7(381)[127:]
    wrong = mid_eye_errors(t, v, EYE_VREF, start, eye.stimulus.ui, sent, 4)
    assert wrong.errors > 50
    assert sent_eye_opening(t, v, start, eye.stimulus.ui, sent, wrong.offset_ui, wrong.latency_ui) < 0


def edges_of(path):
    record = datasheet_runs.read_record(path, ["v(rx_out)"])
    return record["time"], record["v(rx_out)"]


def test_eye_without_its_stimulus_fails(tmp_path):
    print("decoding a record whose stimulus.txt is missing, and one with a garbled stimulus")
    shutil.copy(EYE_CASE / "rx.dat", tmp_path / "rx.dat")
    with pytest.raises(DatasheetError, match="stimulus.txt"):
        read_eye(tmp_path)
    shutil.copy(CASES / "stimulus_garbled.txt", tmp_path / "stimulus.txt")
    with pytest.raises(DatasheetError, match="not a number"):
        read_eye(tmp_path)


# Calibration caption

CODE_STEPS = ((0, 32), (500, 16), (700, 24), (900, 28), (1100, 26), (1300, 27), (2000, 45))
CALIBRATION_CASES = {"datasheet_calibration_done.dat": 1610.0, "datasheet_calibration_no_done.dat": None,
                     "datasheet_calibration_done_high.dat": -1.0}


def calibration_record(done_rise_ns):
    """Return a wrdata record of the code steps in CODE_STEPS, each 0.1 ns long, and done.

    done rises over 0.5 ns from done_rise_ns, stays low with None, and is high throughout before 0. The
    datasheet_calibration_*.dat cases are this function's output for CALIBRATION_CASES.
    """
    lines = [" time v(rx_out) v(xtop.xrx.vref) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)"]
    times = {0.0, 2400.0} | {start for start, _ in CODE_STEPS} | {start + 0.1 for start, _ in CODE_STEPS if start}
    if done_rise_ns is not None and done_rise_ns > 0:
        times |= {done_rise_ns, done_rise_ns + 0.5}
    for time in sorted(times):
        code = [value for start, value in CODE_STEPS if start == 0 or start + 0.1 <= time + 1e-9][-1]
        if done_rise_ns is None:
            done = 0.0
        else:
            done = 1.8 if time >= done_rise_ns + 0.5 else 0.0
        bits = [1.8 if code >> (5 - index) & 1 else 0.0 for index in range(6)]
        lines.append(" " + " ".join(f"{value:.10e}" for value in [time * 1e-9, 0.95, 0.9, done] + bits))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", CALIBRATION_CASES)
def test_calibration_case_is_its_generators_output(name):
    print(f"comparing {name} with calibration_record()")
    assert (CASES / name).read_text() == calibration_record(CALIBRATION_CASES[name])


def test_calibration_code_at_the_done_edge():
    print("a calibration record whose code moves from 27 to 45 after done rises at 1610.25 ns")
    calibration = read_calibration(CASES / "datasheet_calibration_done.dat", 1.8)
    assert calibration.final == 27
    assert calibration.code[-1] == 45
    assert calibration.done_at == pytest.approx(1610.25e-9, abs=1e-12)


@pytest.mark.parametrize("name", ["datasheet_calibration_no_done.dat", "datasheet_calibration_done_high.dat"])
def test_calibration_without_a_done_edge_fails(name):
    print(f"a calibration record without a rising done: {name}")
    with pytest.raises(DatasheetError, match="done never rises"):
        read_calibration(CASES / name, 1.8)


# Plot runs

def stub_signoff(monkeypatch, tmp_path, status):
    calls = []

    def run(command, **options):
        calls.append(command)
        return subprocess.CompletedProcess(command, status, "row ber, not met: 3 bits (at most 0) at tt\n", "")

    monkeypatch.setattr(datasheet_runs, "SIMULATIONS", tmp_path / "datasheet")
    monkeypatch.setattr(datasheet_runs.subprocess, "run", run)
    return calls


def test_plot_run_that_exits_1_stops_the_datasheet(monkeypatch, tmp_path):
    print("a signoff sim run that exits with 1")
    calls = stub_signoff(monkeypatch, tmp_path, 1)
    simulation = Simulation("receiver", "tt", "20u")
    with pytest.raises(DatasheetError, match=r"exited with 1; see .*receiver_tt_20u\.log"):
        simulate(simulation, reuse=False)
    assert len(calls) == 1
    assert (tmp_path / "datasheet" / "receiver_tt_20u.log").read_text().endswith("exit status 1\n")


def test_plot_run_that_exits_0_passes_and_is_reused(monkeypatch, tmp_path):
    print("a signoff sim run that exits with 0, then reused")
    calls = stub_signoff(monkeypatch, tmp_path, 0)
    simulation = Simulation("dac", "tt")
    assert simulate(simulation, reuse=False) == simulation
    (tmp_path / "datasheet" / "dac_tt" / "spec").mkdir(parents=True)
    assert simulate(simulation, reuse=True) == simulation
    assert len(calls) == 1


@pytest.mark.parametrize("ending", ["exit status 1\n", "timed out after 900 s\n"])
def test_failed_plot_run_is_not_reused(monkeypatch, tmp_path, ending):
    print(f"reusing a plot run whose log ends with {ending.strip()!r}")
    calls = stub_signoff(monkeypatch, tmp_path, 0)
    (tmp_path / "datasheet" / "dac_tt" / "spec").mkdir(parents=True)
    (tmp_path / "datasheet" / "dac_tt.log").write_text("signoff sim signoff/nahrix.toml dac\n" + ending)
    with pytest.raises(DatasheetError, match="run to reuse"):
        simulate(Simulation("dac", "tt"), reuse=True)
    assert not calls


# Sources from the report's extracted cells

def sources(tmp_path, report, cells=None):
    """Return {row: source} of the receiver's configuration for a run with the given report."""
    run = run_folder(tmp_path, "datasheet_values_sources.csv", report)
    if cells:
        folder = tmp_path / "spec" / "ac" / "tt"
        folder.mkdir(parents=True)
        shutil.copy(CASES / cells, folder / "cells.spice")
    return {line[0]: line[5] for line in result_rows("nahrix", run, {}) if line[2] != "not run"}


def test_sources_with_rx_core_as_a_schematic(tmp_path):
    print("a report that notes every cell, rx_core too, as simulated from SPICE")
    found = sources(tmp_path, "datasheet_report_schematic.json")
    assert found["model_agreement"] == "model, from block runs on schematics"
    assert found["bandwidth"] == "schematic"
    assert found["coupling_input"] == "own script"
    assert found["logic_bench"] == "logic in Icarus"
    assert not [name for name, source in found.items() if "extracted" in source]


def test_sources_with_rx_core_extracted(tmp_path):
    print("a report that notes the DAC, comparator and clock buffer as simulated from SPICE")
    found = sources(tmp_path, "datasheet_report_extracted.json")
    assert found["model_agreement"] == "model, from block runs with rx_core extracted"
    assert found["bandwidth"] == "schematic, rx_core extracted"
    assert found["coupling_input"] == "own script, rx_core extracted"


def test_sources_follow_the_cells_of_each_bench(tmp_path):
    print("a bench whose runs held only cal_dac, in a run with rx_core extracted")
    found = sources(tmp_path, "datasheet_report_extracted.json", "datasheet_cells_dac.spice")
    assert found["bandwidth"] == "schematic"
    assert found["model_agreement"] == "model, from block runs with rx_core extracted"


def test_netlist_against_the_report_fails(tmp_path):
    print("a bench netlist titled rx_core extracted in a run whose report gives rx_core as a schematic")
    with pytest.raises(DatasheetError, match="rx_core extracted"):
        sources(tmp_path, "datasheet_report_schematic.json", "datasheet_cells_core.spice")


def test_sources_without_the_reports_word(tmp_path):
    print("a run that left no report, and one whose report holds neither spec nor pex")
    found = sources(tmp_path / "none", None)
    assert found["model_agreement"] == "model, extraction not in a sign-off report"
    assert found["bandwidth"] == "schematic, extraction not in a sign-off report"
    found = sources(tmp_path / "lvs", "datasheet_report_lvs_only.json")
    assert found["bandwidth"] == "schematic, extraction not in a sign-off report"


def test_core_run_from_its_pex_check(tmp_path):
    print("the core's run, whose report lists rx_core under pex")
    run = run_folder(tmp_path, "datasheet_values_core.csv", "datasheet_report_core.json")
    lines = result_rows("rx_core", run, {})
    assert [line[5] for line in lines] == ["extracted layout"]
    assert lines[0][6] == "met"


# Data rates from the runs' stimuli

def stimulus_run(tmp_path, files):
    for where, name in files.items():
        (tmp_path / "spec" / where).mkdir(parents=True)
        shutil.copy(CASES / name, tmp_path / "spec" / where / "stimulus.txt")
    return tmp_path


def test_rate_table_reads_the_ui_of_each_run(tmp_path):
    print("receiver runs whose stimulus has a UI of 1.6 ns, not the 1.6075 ns of the bench's name")
    folder = stimulus_run(tmp_path, {"receiver/tt": "datasheet_stimulus_1g6.txt",
                                     "receiver/tt_ipp_10u": "datasheet_stimulus_1g6.txt",
                                     "receiver_1g25/tt": "stimulus_1g25.txt",
                                     "receiver_2g5/ss_cold": "stimulus_2g5.txt"})
    rates = read_rates(folder)
    assert [rate[:2] for rate in rates] == [("625 Mb/s", "1.6 ns"), ("1.25 Gb/s", "0.8 ns"), ("2.5 Gb/s", "0.4 ns")]
    text = "\n".join(rate_table(load_rows(Path("signoff/nahrix.toml")), rates))
    assert "| 625 Mb/s | 1.6 ns | receiver | receive_typ, " in text
    assert "1.6075" not in text


def test_rate_table_of_the_built_stimuli(tmp_path):
    print("receiver runs with the stimulus that make stim writes for 622.08 Mb/s")
    folder = stimulus_run(tmp_path, {"receiver/tt": "datasheet_stimulus_622m.txt",
                                     "receiver_1g25/tt": "stimulus_1g25.txt",
                                     "receiver_2g5/tt": "stimulus_2g5.txt"})
    assert read_rates(folder)[0][:2] == ("622.08 Mb/s", "1.6075 ns")


@pytest.mark.parametrize("files, message", [
    ({"receiver/tt": "datasheet_stimulus_1g6.txt", "receiver_1g25/tt": "stimulus_1g25.txt"}, "receiver_2g5"),
    ({"receiver/tt": "datasheet_stimulus_1g6.txt", "receiver/ss_cold": "datasheet_stimulus_622m.txt",
      "receiver_1g25/tt": "stimulus_1g25.txt", "receiver_2g5/tt": "stimulus_2g5.txt"}, "holds"),
    ({"receiver/tt": "stimulus_garbled.txt", "receiver_1g25/tt": "stimulus_1g25.txt",
      "receiver_2g5/tt": "stimulus_2g5.txt"}, "not a number"),
])
def test_rates_without_one_stimulus_fail(tmp_path, files, message):
    print(f"receiver runs {', '.join(files)}")
    with pytest.raises(DatasheetError, match=message):
        read_rates(stimulus_run(tmp_path, files))
