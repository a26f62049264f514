"""Coupling netlist reader tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from coupling import NetlistError, expand_includes, read_coupling, spice_number  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "coupling.py"

HIERARCHY = """
.subckt stage in out vdd vss
cm out in 0.07f m=2
cg out vss 3f
.ends
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
xs1 rx_in rx_out vdd vss stage
xs2 tia_out mid vdd vss stage
.ends
"""


def coupling_ff(name):
    return [value * 1e15 for value in read_coupling(expand_includes(CASES / name))]


def test_spice_numbers():
    print("reading SPICE numbers")
    assert spice_number("0.12f") == pytest.approx(1.2e-16)
    assert spice_number("1.2e-16") == pytest.approx(1.2e-16)
    assert spice_number("3pF") == pytest.approx(3e-12)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        spice_number("{cw}")


def test_known_coupling_adds_up():
    print("reading coupling_known.spice")
    to_inputs, to_tia = coupling_ff("coupling_known.spice")
    assert to_inputs == pytest.approx(0.2)
    assert to_tia == pytest.approx(0.3)


def test_either_node_order():
    print("reading the forward and reversed capacitor")
    forward = coupling_ff("coupling_forward.spice")
    reversed_order = coupling_ff("coupling_reversed.spice")
    assert forward[0] == pytest.approx(0.15)
    assert reversed_order == pytest.approx(forward)


def test_capacitors_inside_placed_subcircuits():
    print("reading a hierarchical rx_core")
    to_inputs, to_tia = (value * 1e15 for value in read_coupling(HIERARCHY))
    assert to_inputs == pytest.approx(0.14)
    assert to_tia == 0


def test_missing_nets_fail():
    print("reading coupling_no_nets.spice")
    with pytest.raises(NetlistError, match="has no net"):
        read_coupling(expand_includes(CASES / "coupling_no_nets.spice"))
    with pytest.raises(NetlistError, match="no .subckt rx_core"):
        read_coupling(".subckt other a b\n.ends\n")


def test_script_exits_nonzero_without_nets(tmp_path):
    print("running the bench on coupling_no_nets.spice")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "coupling_no_nets.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "has no net rx_out, rx_in, tia_fb, tia_out" in result.stderr
    assert "chain_gm_db" not in result.stdout
