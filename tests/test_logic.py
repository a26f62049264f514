"""Calibration logic bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "logic.py"
VECTORS = ROOT / "tests" / "cases" / "sar_vectors.txt"
GARBLED = ROOT / "tests" / "cases" / "logic_garbled_vectors.txt"


def run_bench(folder, vectors=None):
    command = [sys.executable, str(TOOL)]
    if vectors is not None:
        command += ["--vectors", str(vectors)]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    print(f"running {' '.join(command)}", flush=True)
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


def figures(stdout):
    return dict((name, int(value)) for name, value in
                re.findall(r"^(\w+) = (-?\d+)\s*$", stdout, re.MULTILINE))


def test_clean_bench(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"failures": 0, "reset_unknowns": 0}


def test_vectors_follow_the_model(tmp_path):
    fresh = tmp_path / "sar_vectors.txt"
    subprocess.run([sys.executable, "-m", "nahrix.model", "vectors", "--out", str(fresh)], cwd=ROOT,
                   check=True, timeout=120)
    assert fresh.read_text() == VECTORS.read_text(), "rewrite the vectors with nahrix.model"


def cut_copy(folder, fraction):
    """Copy the vector file and cut it inside a data line."""
    text = VECTORS.read_text()
    end = int(len(text) * fraction)
    while text[end - 1] in " \n":
        end -= 1
    path = folder / f"cut_{fraction:g}.txt"
    path.write_text(text[:end])
    return path


def short_copy(folder):
    """Copy the vector file with one DAC value left out of the fifth data line."""
    lines = VECTORS.read_text().splitlines(keepends=True)
    data = [index for index, line in enumerate(lines) if not line.startswith("#")]
    fields = lines[data[4]].split()
    lines[data[4]] = " ".join(fields[:10] + fields[11:]) + "\n"
    path = folder / "short_line.txt"
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("case", ["garbled", "cut_middle", "cut_near_end", "short_line", "missing",
                                  "empty"])
def test_bad_vectors_stop_the_bench(tmp_path, case):
    # Prepare the vector file
    if case == "garbled":
        vectors = GARBLED
    elif case == "cut_middle":
        vectors = cut_copy(tmp_path, 0.5)
    elif case == "cut_near_end":
        vectors = cut_copy(tmp_path, 0.999)
    elif case == "short_line":
        vectors = short_copy(tmp_path)
    elif case == "missing":
        vectors = tmp_path / "no_such_file.txt"
    else:
        vectors = tmp_path / "empty.txt"
        vectors.write_text("# name light_ua offset_ua half_ua dac_ua[0..63] code residual_ua\n")

    # Run and expect no search figure
    result = run_bench(tmp_path / "run", vectors)
    print(result.stdout, result.stderr, sep="\n")
    assert result.returncode != 0
    assert "failures" not in figures(result.stdout)
