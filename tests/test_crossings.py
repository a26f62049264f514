"""Crossings page tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNER = {"name": "ff_hot_low_r", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"}
SPECIFICATIONS = {"transimpedance": {"figure": "ac.zt_dbohm"}, "bandwidth": {"figure": "ac.bw_mhz"}}
MIXED = "on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf"


def case(name):
    return (CASES / name).read_text()


def outcome(tmp_path, cells, text=None):
    """Read signoff's output of the ac bench at ff_hot_low_r beside the text of a cells.spice."""
    folder = tmp_path / "ff_hot_low_r_ac"
    if cells is not None:
        (folder / "spec" / "ac" / "ff_hot_low_r").mkdir(parents=True)
        (folder / "spec" / "ac" / "ff_hot_low_r" / "cells.spice").write_text(cells)
    return crossings.read_run("ff_hot_low_r", "ac", text or case("crossings_ac.txt"), 0, folder)


# Netlists named in the verdicts

def test_extracted_core_reads_as_extracted(tmp_path):
    print("verdicts of an ac run whose cells.spice holds rx_core extracted by Magic")
    run = outcome(tmp_path, case("crossings_cells_extracted.spice"))
    assert run["failure"] == ""
    assert run["sources"] == {"rx_core": "extracted by Magic", "cal_dac": "schematic", "clk_buf": "schematic",
                              "cal_comp": "schematic"}
    found = crossings.verdicts(run, SPECIFICATIONS)
    assert found == {"zt_dbohm": [f"transimpedance: met (at least 64) {MIXED}"],
                     "bw_mhz": [f"bandwidth: met (at least 450) {MIXED}"]}


def test_page_names_the_netlists_and_the_commit(tmp_path):
    print("page of one ac run with rx_core extracted")
    run = outcome(tmp_path, case("crossings_cells_extracted.spice"))
    page = tmp_path / "crossings.md"
    crossings.write_document([CORNER], [run], SPECIFICATIONS, 1, 0, 0, "commit c82769d", page)
    text = page.read_text()
    assert f"| ac | zt_dbohm | 68.778 | transimpedance: met (at least 64) {MIXED} |" in text
    assert "| rx_core | extracted by Magic |" in text
    assert "on commit c82769d and" in text
    assert "met on the schematic" not in text


def test_schematic_core_reads_as_schematic(tmp_path):
    print("verdicts of an ac run whose cells.spice holds every cell as a schematic")
    run = outcome(tmp_path, case("crossings_cells_schematic.spice"))
    assert run["failure"] == ""
    found = crossings.verdicts(run, SPECIFICATIONS)
    assert found["zt_dbohm"] == ["transimpedance: met (at least 64) on the schematics of cal_comp, cal_dac, "
                                 "clk_buf and rx_core"]


def test_netlist_names():
    print("naming one netlist, two netlists and none")
    assert crossings.netlist_text({"rx_core": "extracted by Magic"}) == "rx_core extracted by Magic"
    assert crossings.netlist_text({"cal_dac": "schematic"}) == "the schematic of cal_dac"
    assert crossings.netlist_text({"cal_dac": "schematic", "rx_core": "extracted by Magic"}) == \
        "rx_core extracted by Magic and the schematic of cal_dac"
    assert crossings.netlist_text({}) == "netlists that the run did not name"


def test_run_without_cells_fails(tmp_path):
    print("ac run that left no cells.spice")
    run = outcome(tmp_path, None)
    assert "no cells.spice" in run["failure"]
    assert crossings.verdicts(run, SPECIFICATIONS)["zt_dbohm"] == [
        "transimpedance: met (at least 64) on netlists that the run did not name"]


def test_met_without_schematic_beside_schematic_cells_fails(tmp_path):
    print("ac run whose rows read 'met' while cells.spice holds three schematics")
    text = case("crossings_ac.txt").replace("met on the schematic", "met")
    assert outcome(tmp_path, case("crossings_cells_extracted.spice"), text)["failure"] == (
        "row transimpedance reads 'met', and the run's cells.spice holds rx_core extracted by Magic and the "
        "schematics of cal_comp, cal_dac and clk_buf")


def test_met_on_the_schematic_beside_extracted_cells_fails(tmp_path):
    print("ac run whose rows read 'met on the schematic' while cells.spice holds every cell extracted")
    cells = case("crossings_cells_extracted.spice")
    for name in ("cal_dac", "clk_buf", "cal_comp"):
        cells = cells.replace(f"* {name}\n", f"* {name}, extracted by Magic\n")
    assert outcome(tmp_path, cells)["failure"] == (
        "row transimpedance reads 'met on the schematic', and the run's cells.spice holds cal_comp, cal_dac, "
        "clk_buf and rx_core extracted by Magic")


# Tree with uncommitted changes

def git(folder, *arguments):
    command = ["git", "-c", "user.name=crossings test", "-c", "user.email=crossings@localhost", *arguments]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def tree(tmp_path):
    folder = tmp_path / "tree"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / "netlist.sp").write_text("* cell\n")
    git(folder, "add", "netlist.sp")
    git(folder, "commit", "-q", "-m", "first")
    return folder


def test_committed_tree_is_named(tree):
    print("revision of a committed tree, with an untracked file beside it")
    (tree / "notes.txt").write_text("untracked\n")
    assert crossings.committed_revision(tree) == f"commit {git(tree, 'rev-parse', '--short', 'HEAD')}"


def test_tree_with_changes_is_refused(tree):
    print("revision of a tree whose tracked netlist.sp was changed")
    (tree / "netlist.sp").write_text("* cell, changed\n")
    with pytest.raises(crossings.CrossingsError, match=r"1 tracked files differ .*\(netlist.sp\); commit them"):
        crossings.committed_revision(tree)


def test_tree_outside_git_is_refused(tmp_path):
    print("revision of a folder outside git")
    with pytest.raises(crossings.CrossingsError, match="not a git work tree"):
        crossings.committed_revision(tmp_path)


def test_runner_refuses_a_changed_tree_before_any_run(tree, monkeypatch, capsys):
    print("crossings runner in a tree with a changed tracked file")
    (tree / "netlist.sp").write_text("* cell, changed\n")
    monkeypatch.setattr(crossings, "ROOT", tree)
    monkeypatch.setattr(crossings, "run", lambda *task: pytest.fail("a bench ran in a changed tree"))
    monkeypatch.setattr(sys, "argv", ["crossings.py"])
    assert crossings.main() == 2
    assert "commit them first" in capsys.readouterr().err
    assert not (tree / "doc").exists()
