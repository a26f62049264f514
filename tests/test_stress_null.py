"""Diffusion-length annotation and null finder tests"""

import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from stress_null import (StressError, annotate, find_null, gate_lengths,  # noqa: E402
                         read_ext_devices)

CASES = ROOT / "tests" / "cases"
UNIT = 0.005

# Two gates on one strip and a dummy, in the device and node records of a Magic .ext file,
# written here as the test's input
PAIR_EXT = """\
timestamp 1626821075
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
device msubckt sky130_fd_pr__nfet_01v8_lvt 200 0 201 1 l=30 w=200 "vss" "in" 60 0 "out" 200 5800,258 "vss" 200 13800,338
device msubckt sky130_fd_pr__nfet_01v8_lvt 500 0 501 1 l=30 w=200 "vss" "in" 60 0 "a_530_0#" 200 5800,258 "vss" 200 13800,338
device msubckt sky130_fd_pr__nfet_01v8_lvt 740 0 741 1 l=30 w=200 "vss" "vss" 60 0 "vss" 0 0 "vss" 400 9800,298
node "out" 0 0 300 0 ndif
node "in" 0 0 200 0 p
node "a_530_0#" 0 0 530 0 ndif
substrate "vss" 0 0 0 0 ppd
"""


def strip(gates, diffusion=(0.0, 4.0)):
    """One diffusion strip 1 um wide with vertical poly gates across it."""
    cell = gdstk.Cell("strip")
    cell.add(gdstk.rectangle((diffusion[0], 0.0), (diffusion[1], 1.0), layer=65, datatype=20))
    for x0, x1 in gates:
        cell.add(gdstk.rectangle((x0, -0.13), (x1, 1.13), layer=66, datatype=20))
    return cell


def pair_gates():
    return gate_lengths(strip([(1.0, 1.15), (2.5, 2.65), (3.7, 3.85)]))


def test_gate_lengths_both_ends():
    print("measuring three gates on a 4 um strip")
    found = sorted((round(sa, 3), round(sb, 3)) for *_, sa, sb in pair_gates())
    assert found == [(1.0, 2.85), (2.5, 1.35), (3.7, 0.15)]


def test_gate_that_stops_inside_its_diffusion_fails():
    print("a poly line that ends on the diffusion")
    cell = strip([])
    cell.add(gdstk.rectangle((1.0, -0.13), (1.15, 0.5), layer=66, datatype=20))
    with pytest.raises(StressError):
        gate_lengths(cell)


def test_cell_without_poly_fails():
    with pytest.raises(StressError):
        gate_lengths(strip([]))


def test_annotation_places_each_device_on_its_gate():
    print("pairing PAIR_EXT with tests/cases/stress_pair.spice")
    devices = read_ext_devices(PAIR_EXT, UNIT)
    text, placed = annotate((CASES / "stress_pair.spice").read_text(), devices, pair_gates())
    found = {name: (round(sa, 3), round(sb, 3)) for name, _, _, sa, sb in placed}
    assert found == {"X0": (2.5, 1.35), "X1": (1.0, 2.85)}
    dummy = [line for line in text.splitlines() if line.startswith("X2 ")]
    assert dummy and "sa=" not in dummy[0]


def test_annotation_refuses_a_device_with_no_drawn_partner():
    devices = read_ext_devices(PAIR_EXT, UNIT)
    with pytest.raises(StressError):
        annotate((CASES / "stress_pair_unmatched.spice").read_text(), devices, pair_gates())


def test_extraction_without_mosfets_fails():
    with pytest.raises(StressError):
        read_ext_devices("tech sky130A\nnode \"a\" 0 0 0 0 ndif\n", UNIT)


def test_null_known_crossing():
    print("a line through zero at 0.25 uA, and one at -1.5 uA")
    current = np.arange(-4e-6, 4e-6 + 1e-12, 1e-9)
    assert find_null(current, 2e6 * (current - 0.25e-6)) == pytest.approx(0.25e-6, abs=1e-12)
    assert find_null(current, np.tanh(3e6 * (current + 1.5e-6))) == pytest.approx(-1.5e-6, abs=1e-11)


def test_null_outside_sweep_or_falling_fails():
    current = np.arange(-4e-6, 4e-6 + 1e-12, 1e-9)
    with pytest.raises(StressError):
        find_null(current, current + 5e-6)
    with pytest.raises(StressError):
        find_null(current, -(current - 0.25e-6))
