"""Flow script's timing log reader"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from flow import FlowError, read_text, read_timing, setup_warnings, unannotated_drivers  # noqa: E402

CASES = ROOT / "tests" / "cases"


def timing(name, corner="slow"):
    path = CASES / name
    return read_timing(path.read_text(), corner, path)


def test_clean_log_gives_its_slacks():
    print("reading flow_timing_clean.log")
    assert timing("flow_timing_clean.log") == {"setup": 9.2952, "hold": 0.9286}
    print("reading flow_timing_clean_fast.log")
    assert timing("flow_timing_clean_fast.log", "fast") == {"setup": 9.7183, "hold": 0.2535}


def test_outputs_without_a_load_are_left_out():
    print("reading the annotation report of flow_timing_clean.log")
    assert unannotated_drivers((CASES / "flow_timing_clean.log").read_text(), "case") == ([], [], 3)


# Parasitics read with a warning or left unannotated

@pytest.mark.parametrize("name, message", [
    ("flow_timing_annotation_warning.log", r"2 warnings, \[WARNING STA-1650\] .* net _23x_ not found"),
    ("flow_timing_pin_warning.log", r"2 warnings, \[WARNING STA-1647\] .* pin _51_:Q9 not found"),
])
def test_spef_warning_fails(name, message):
    print(f"reading {name}, whose SPEF names a net or pin that the design lacks")
    with pytest.raises(FlowError, match=message):
        timing(name)


def test_warning_anywhere_outside_check_setup_fails():
    print("reading flow_timing_clean.log with a warning after the reports")
    text = (CASES / "flow_timing_clean.log").read_text() + "Warning: made-up warning after the reports.\n"
    with pytest.raises(FlowError, match="1 warnings, Warning: made-up"):
        read_timing(text, "slow", "case")


def test_unannotated_driver_fails():
    print("reading flow_timing_unannotated.log, whose SPEF lacks the net of _49_/Y")
    with pytest.raises(FlowError, match=r"parasitics not annotated, 1 unannotated drivers \(_49_/Y\)"):
        timing("flow_timing_unannotated.log")


def test_partly_annotated_driver_fails():
    print("reading flow_timing_partial.log, whose SPEF leaves out the load code[0] of output4/X")
    with pytest.raises(FlowError, match=r"1 partially unannotated drivers \(output4/X \(to code\[0\]\)\)"):
        timing("flow_timing_partial.log")


def test_loaded_driver_is_not_left_out():
    print("reading flow_timing_clean.log without the line that marks _87_/SUM as unloaded")
    text = (CASES / "flow_timing_clean.log").read_text().replace("no load _87_/SUM\n", "")
    with pytest.raises(FlowError, match=r"1 unannotated drivers \(_87_/SUM\)"):
        read_timing(text, "slow", "case")


@pytest.mark.parametrize("old, new, message", [
    ("annotation begins\n", "", "no single annotation block"),
    ("annotation ends\n", "annotation ends\nannotation ends\n", "no single annotation block"),
    ("Found 3 unannotated drivers.", "Found 4 unannotated drivers.", "counts 4 unannotated drivers and lists 3"),
    ("Found 0 partially unannotated drivers.\n", "", "no count of partially unannotated drivers"),
    ("no load clkload0/Y\n", "no load clkload0/Y\nannotated 80 of 83\n", "unread line in the annotation report"),
])
def test_garbled_annotation_report_fails(old, new, message):
    print(f"reading flow_timing_clean.log with {old.strip()!r} changed")
    text = (CASES / "flow_timing_clean.log").read_text()
    assert old in text
    with pytest.raises(FlowError, match=message):
        read_timing(text.replace(old, new), "slow", "case")


def test_unconstrained_endpoints_fail():
    print("reading flow_timing_unconstrained.log, whose outputs have no output delay")
    with pytest.raises(FlowError, match="7 unconstrained endpoints"):
        timing("flow_timing_unconstrained.log")
    warnings = setup_warnings((CASES / "flow_timing_unconstrained.log").read_text(), "case")
    assert warnings["unconstrained endpoints"] == [f"code[{bit}]" for bit in range(6)] + ["done"]


def test_unclocked_registers_fail():
    print("reading flow_timing_unclocked.log, whose clock is cut after its first buffer")
    with pytest.raises(FlowError, match="9 unclocked register/latch pins"):
        timing("flow_timing_unclocked.log")
    warnings = setup_warnings((CASES / "flow_timing_unclocked.log").read_text(), "case")
    assert len(warnings["unclocked register/latch pins"]) == 9
    assert len(warnings["unconstrained endpoints"]) == 12


@pytest.mark.parametrize("name, message", [
    ("flow_timing_cut.log", "no single check_setup block"),
    ("flow_timing_unmarked.log", "no single check_setup block"),
    ("flow_timing_miscounted.log", "counts 9 unclocked register/latch pins and lists 8"),
    ("flow_timing_verdict.log", "returned 1 with 2 warnings"),
    ("flow_timing_stray.log", "unread line"),
])
def test_garbled_log_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(FlowError, match=message):
        timing(name)


def test_missing_log_fails():
    print("reading flow_timing_missing.log, which does not exist")
    with pytest.raises(FlowError, match="missing"):
        read_text(CASES / "flow_timing_missing.log")


def test_log_of_the_other_corner_fails():
    print("reading the slow corner's log as the fast one")
    with pytest.raises(FlowError, match="fast corner"):
        timing("flow_timing_clean.log", "fast")


def test_unbounded_slack_fails():
    print("reading a log whose worst slack is infinite")
    text = (CASES / "flow_timing_clean.log").read_text().replace("worst slack max 9.2952", "worst slack max 1e+30")
    with pytest.raises(FlowError, match="no constrained setup path"):
        read_timing(text, "slow", "case")
