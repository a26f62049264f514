"""Coupling netlist reader tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from coupling import (NetlistError, SimulationError, chain_margin, expand_includes, read_coupling,  # noqa: E402
                      read_response, spice_number)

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
xs3 la_mid xla_n2 vdd vss stage
.ends
"""
CAPACITANCE = {"la_mid": 0.7e-15, "la2_out": 0.02e-15, "rx_out": 0.1e-15}


def coupling_ff(name):
    coupling = read_coupling(expand_includes(CASES / name))
    return [coupling.to_inputs * 1e15, coupling.to_tia * 1e15]


def run_script(tmp_path, netlist):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True,
                          timeout=60)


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
    coupling = read_coupling(expand_includes(CASES / "coupling_known.spice"))
    assert coupling.to_inputs * 1e15 == pytest.approx(0.2)
    assert coupling.to_tia * 1e15 == pytest.approx(0.3)
    chain = {name: farads * 1e15 for name, farads in coupling.chain.items()}
    assert chain == pytest.approx({"la_mid": 0.70, "la2_out": 0.015, "rx_out": 0.2})
    assert coupling.signal_pairs == 9


def test_either_node_order():
    print("reading the forward and reversed capacitor")
    forward = coupling_ff("coupling_forward.spice")
    reversed_order = coupling_ff("coupling_reversed.spice")
    assert forward[0] == pytest.approx(0.15)
    assert reversed_order == pytest.approx(forward)


def test_capacitors_inside_placed_subcircuits():
    print("reading a hierarchical rx_core")
    coupling = read_coupling(HIERARCHY)
    assert coupling.to_inputs * 1e15 == pytest.approx(0.14)
    assert coupling.to_tia == 0
    assert coupling.chain["la_mid"] == 0 and coupling.chain["la2_out"] == 0


def test_missing_nets_fail():
    print("reading coupling_no_nets.spice")
    with pytest.raises(NetlistError, match="has no net"):
        read_coupling(expand_includes(CASES / "coupling_no_nets.spice"))
    with pytest.raises(NetlistError, match="no .subckt rx_core"):
        read_coupling(".subckt other a b\n.ends\n")


def test_script_exits_nonzero_without_nets(tmp_path):
    print("running the bench on coupling_no_nets.spice")
    result = run_script(tmp_path, CASES / "coupling_no_nets.spice")
    assert result.returncode != 0
    assert "has no net rx_out, rx_in, tia_fb, tia_out, la_mid, xla_n2" in result.stderr
    assert "chain_gm_db" not in result.stdout


# Netlists that are no extraction

def test_schematic_is_refused(tmp_path):
    print("running the bench on the schematic of rx_core")
    with pytest.raises(NetlistError, match="not an extraction"):
        read_coupling(expand_includes(ROOT / "ip" / "rx_core.sp"))
    result = run_script(tmp_path, ROOT / "ip" / "rx_core.sp")
    assert result.returncode != 0
    assert "holds no capacitor between two signal nets" in result.stderr
    assert "c_in_out_ff" not in result.stdout and "chain_gm_db" not in result.stdout


def test_loads_to_the_rails_alone_are_refused():
    print("reading coupling_ground_only.spice")
    with pytest.raises(NetlistError, match="not an extraction"):
        read_coupling(expand_includes(CASES / "coupling_ground_only.spice"))


def test_missing_la2_output_is_refused():
    print("reading coupling_no_la2.spice")
    with pytest.raises(NetlistError, match="has no net xla_n2"):
        read_coupling(expand_includes(CASES / "coupling_no_la2.spice"))


def test_net_in_pieces_is_refused(tmp_path):
    # Read by exact name, rx_out to rx_in would be 0 fF here and la_mid to the inputs 0 fF
    print("reading coupling_pieces.spice, whose rx_in and la_mid are split into NET__1 pieces")
    with pytest.raises(NetlistError, match=r"splits la_mid, rx_in into pieces \(la_mid__1, rx_in__1\)"):
        read_coupling(expand_includes(CASES / "coupling_pieces.spice"))
    result = run_script(tmp_path, CASES / "coupling_pieces.spice")
    assert result.returncode != 0
    assert "would read 0 fF" in result.stderr
    assert "c_in_out_ff" not in result.stdout and "chain_gm_db" not in result.stdout


def test_piece_inside_a_placed_subcircuit_is_refused():
    print("reading a hierarchical rx_core that wires a stage to tia_out__2")
    with pytest.raises(NetlistError, match=r"splits tia_out into pieces \(tia_out__2\)"):
        read_coupling(HIERARCHY.replace("xs2 tia_out mid", "xs2 tia_out__2 mid"))


def test_net_with_a_similar_name_is_read():
    print("reading coupling_known.spice with an inner net named rx_in__bias")
    text = (CASES / "coupling_known.spice").read_text().replace("C11 xla_n2 vdd 3f", "C11 rx_in__bias vdd 3f")
    assert read_coupling(text).to_inputs * 1e15 == pytest.approx(0.2)


# Chain margin

def test_chain_margin_known_answer():
    # At 1 GHz: 2 pi 1e9 (1000 x 0.7f + 2e4 x 0.02f + 5e4 x 0.1f) = 0.03833, 28.33 dB
    print("chain margin of coupling_transfer.dat")
    frequency, transfers = read_response(CASES / "coupling_transfer.dat")
    margin, peak, shares = chain_margin(frequency, transfers, CAPACITANCE)
    assert margin == pytest.approx(28.3298, abs=1e-3)
    assert frequency[peak] == pytest.approx(1e9)
    assert shares == pytest.approx({"la_mid": 0.11475, "la2_out": 0.06557, "rx_out": 0.81967}, abs=1e-4)

    # Twice the coupling at every node costs 6.02 dB
    doubled = {name: 2 * farads for name, farads in CAPACITANCE.items()}
    assert chain_margin(frequency, transfers, doubled)[0] == pytest.approx(28.3298 - 6.0206, abs=1e-3)


def test_chain_margin_takes_the_peak_wherever_it_lies():
    print("chain margin with the transfers reversed against frequency")
    frequency, transfers = read_response(CASES / "coupling_transfer.dat")
    reversed_transfers = {name: values[::-1] for name, values in transfers.items()}
    margin, peak, _ = chain_margin(frequency, reversed_transfers, CAPACITANCE)
    assert margin == pytest.approx(-1.6747, abs=1e-3)
    assert peak == len(frequency) - 1

    # The node order of either mapping does not matter
    backwards = dict(reversed(list(CAPACITANCE.items())))
    assert chain_margin(frequency, transfers, backwards)[0] == pytest.approx(28.3298, abs=1e-3)


def test_every_node_adds_to_the_loop():
    print("chain margin of each node alone and of all three")
    frequency, transfers = read_response(CASES / "coupling_transfer.dat")
    together = chain_margin(frequency, transfers, CAPACITANCE)[0]
    for name in CAPACITANCE:
        alone = {key: CAPACITANCE[key] if key == name else 0.0 for key in CAPACITANCE}
        assert chain_margin(frequency, transfers, alone)[0] > together + 1.0
    no_la_mid = dict(CAPACITANCE, la_mid=0.0)
    assert chain_margin(frequency, transfers, no_la_mid)[0] > together + 0.9


def test_zero_coupling_gives_a_finite_margin():
    # A zero counts as 1 aF: at 1 GHz 2 pi 1e9 (1000 + 2e4 + 5e4) 1e-18 = 4.461e-4, 67.01 dB
    print("chain margin with no coupling in the netlist")
    frequency, transfers = read_response(CASES / "coupling_transfer.dat")
    margin, _, _ = chain_margin(frequency, transfers, {name: 0.0 for name in CAPACITANCE})
    assert margin == pytest.approx(67.0112, abs=1e-3)


@pytest.mark.parametrize("name", ["coupling_transfer_cut.dat", "coupling_transfer_garbled.dat",
                                  "coupling_transfer_missing.dat"])
def test_garbled_transfer_fails(name):
    print(f"reading {name}")
    with pytest.raises(SimulationError):
        read_response(CASES / name)


def test_bad_transfer_or_capacitance_fails():
    print("chain margin of a negative magnitude, a missing node and a negative capacitance")
    frequency, transfers = read_response(CASES / "coupling_transfer_negative.dat")
    with pytest.raises(SimulationError, match="la2_out"):
        chain_margin(frequency, transfers, CAPACITANCE)
    frequency, transfers = read_response(CASES / "coupling_transfer.dat")
    with pytest.raises(SimulationError, match="rx_out"):
        chain_margin(frequency, {"la_mid": transfers["la_mid"], "la2_out": transfers["la2_out"]}, CAPACITANCE)
    with pytest.raises(SimulationError):
        chain_margin(frequency, transfers, dict(CAPACITANCE, la_mid=-1e-16))
    with pytest.raises(SimulationError):
        chain_margin(frequency[::-1], transfers, CAPACITANCE)
