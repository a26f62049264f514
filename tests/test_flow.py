"""Flow script's timing log reader"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from flow import FlowError, read_text, read_timing, setup_warnings  # noqa: E402

CASES = ROOT / "tests" / "cases"


def timing(name, corner="slow"):
    path = CASES / name
    return read_timing(path.read_text(), corner, path)


def test_clean_log_gives_its_slacks():
    print("reading flow_timing_clean.log")
    assert timing("flow_timing_clean.log") == {"setup": 9.2952, "hold": 0.9286}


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
