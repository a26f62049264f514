#!/usr/bin/env python3
"""Chain coupling bench"""

import math
import os
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahrix.batch import run_deck, signoff_variable  # noqa: E402
from nahrix.wave import read_wrdata  # noqa: E402

CELL = "rx_core"
OUTPUT = "rx_out"
INPUTS = ("rx_in", "tia_fb")
TIA_OUTPUT = "tia_out"
SUPPLIES = ("vdd", "vss", "0")

# Chain nodes after the TIA: name, net in the extraction, probe in the deck
# Magic names LA2's unlabelled output after its schematic path, xla/n2.
CHAIN = (("la_mid", "la_mid", "v(la_mid)"),
         ("la2_out", "xla_n2", "v(xcore.xla_n2)"),
         ("rx_out", "rx_out", "v(rx_out)"))
NETS = (OUTPUT,) + INPUTS + (TIA_OUTPUT,) + tuple(net for _, net, _ in CHAIN if net != OUTPUT)
PIECE = re.compile("(" + "|".join(NETS) + r")__\d+")

# ext2spice writes a capacitance under about 1 aF as 0, so a zero counts as 1 aF
RESOLUTION_F = 1e-18
POINTS_PER_DECADE = 100
START_HZ = 1e5
STOP_HZ = 1e10
FINISHED = "coupling bench finished"

SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


class NetlistError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


class Coupling(NamedTuple):
    to_inputs: float
    to_tia: float
    chain: dict
    signal_pairs: int


def spice_number(text):
    """Return the value of a SPICE number such as 0.12f, 1.2e-16 or 3pF."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read {text!r} as a number")
    value, tail = float(match.group(1)), match.group(2)
    for suffix, scale in SUFFIXES:
        if tail.startswith(suffix):
            return value * scale
    return value


def logical_lines(text):
    """Yield lowercase statements with continuations joined and comments removed."""
    statement = ""
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line)[0].strip()
        if line.startswith("+"):
            statement += " " + line[1:].strip()
            continue
        if statement:
            yield statement.lower()
        statement = line
    if statement:
        yield statement.lower()


def read_subcircuits(text):
    """Return {name: (ports, statements)} for every .subckt in a netlist."""
    subcircuits = {}
    current = None
    for statement in logical_lines(text):
        tokens = statement.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"nameless subcircuit: {statement!r}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = (ports, [])
            subcircuits[tokens[1]] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(tokens)
    return subcircuits


def multiplier(tokens):
    for token in tokens:
        if token.startswith("m="):
            return spice_number(token[2:])
    return 1.0


def collect_capacitors(subcircuits, name, nets, prefix, scale, pairs, depth=0):
    """Add the capacitors of one subcircuit, and of the subcircuits it places, to pairs."""
    if depth > 50:
        raise NetlistError(f"subcircuit {name} nests too deep")
    statements = subcircuits[name][1]

    # Map a local node to its net in the cell
    def net(node):
        if node in ("0", "gnd"):
            return "0"
        return nets.get(node, prefix + node)

    for tokens in statements:
        element = tokens[0]
        if element.startswith("c"):
            if len(tokens) < 4:
                raise NetlistError(f"capacitor without a value: {' '.join(tokens)!r}")
            value = tokens[3][2:] if tokens[3].startswith("c=") else tokens[3]
            farads = spice_number(value) * multiplier(tokens[4:]) * scale
            first, second = net(tokens[1]), net(tokens[2])
            if first != second:
                key = tuple(sorted((first, second)))
                pairs[key] = pairs.get(key, 0.0) + farads
        elif element.startswith("x"):
            positional = []
            for token in tokens[1:]:
                if "=" in token or token == "params:":
                    break
                positional.append(token)
            if not positional or positional[-1] not in subcircuits:
                continue
            child = positional[-1]
            child_ports = subcircuits[child][0]
            nodes = positional[:-1]
            if len(nodes) != len(child_ports):
                raise NetlistError(f"{element} places {child} with {len(nodes)} nodes, it has {len(child_ports)} ports")
            child_nets = {port: net(node) for port, node in zip(child_ports, nodes)}
            collect_capacitors(subcircuits, child, child_nets, f"{prefix}{element}/", scale * multiplier(tokens),
                               pairs, depth + 1)


def expand_includes(path, depth=0):
    """Return a netlist's text with its .include and .inc files read in."""
    path = Path(path)
    if depth > 20:
        raise NetlistError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".inc") and len(fields) > 1:
            included = Path(fields[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            lines.append(expand_includes(included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def read_coupling(text, cell=CELL):
    """Return the cell's extracted coupling: rx_out to the inputs and to tia_out, and each chain node to the inputs."""
    subcircuits = read_subcircuits(text)
    if cell not in subcircuits:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    ports, statements = subcircuits[cell]

    # Keep the cell's own nets, prefix the inner ones
    pairs = {}
    collect_capacitors(subcircuits, cell, {port: port for port in ports}, "", 1.0, pairs)

    # Refuse a netlist without coupling, such as the schematic
    signal_pairs = [pair for pair in pairs if not set(pair) & set(SUPPLIES)]
    if not signal_pairs:
        raise NetlistError(f".subckt {cell} holds no capacitor between two signal nets, so it is not an "
                           f"extraction with coupling (the drawn core holds 7.5 fF from rx_in to tia_out)")

    present = set(ports)
    for tokens in statements:
        present.update(tokens[1:])

    # Refuse a net split into pieces, because its capacitors are read by its exact name
    pieces = sorted(node for node in present | {node for pair in pairs for node in pair} if PIECE.fullmatch(node))
    if pieces:
        nets = sorted({PIECE.fullmatch(node).group(1) for node in pieces})
        raise NetlistError(f".subckt {cell} splits {', '.join(nets)} into pieces ({', '.join(pieces[:4])}"
                           f"{', ...' if len(pieces) > 4 else ''}), as an extraction with resistance does, "
                           f"so coupling to the pieces would read 0 fF")

    missing = [name for name in NETS if name not in present]
    if missing:
        raise NetlistError(f".subckt {cell} has no net {', '.join(missing)}")

    def to_inputs(net):
        return sum(pairs.get(tuple(sorted((net, name))), 0.0) for name in INPUTS)

    chain = {name: to_inputs(net) for name, net, _ in CHAIN}
    return Coupling(to_inputs(OUTPUT), pairs.get(tuple(sorted((OUTPUT, TIA_OUTPUT))), 0.0), chain,
                    len(signal_pairs))


def chain_loop(frequency, transfers, capacitance):
    """Return the loop gain of the chain's coupling to the inputs at each frequency, and each node's part."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2:
        raise SimulationError("the chain response holds fewer than two frequencies")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SimulationError("the chain response's frequencies do not rise from above zero")
    parts = {}
    for name, _, _ in CHAIN:
        if name not in transfers or name not in capacitance:
            raise SimulationError(f"no transfer or capacitance for chain node {name}")
        magnitude = np.asarray(transfers[name], dtype=float)
        if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)) or np.any(magnitude < 0):
            raise SimulationError(f"the transfer to {name} is not a finite magnitude at every frequency")
        farads = capacitance[name]
        if not math.isfinite(farads) or farads < 0:
            raise SimulationError(f"capacitance {farads!r} from {name} to the inputs")
        parts[name] = magnitude * 2 * math.pi * frequency * max(farads, RESOLUTION_F)

    # Add magnitudes, a bound on the complex sum, because each node's loop turns positive at its own frequency
    return sum(parts.values()), parts


def chain_margin(frequency, transfers, capacitance):
    """Return the margin in dB, the index of the loop's peak and each node's share of the loop there."""
    loop, parts = chain_loop(frequency, transfers, capacitance)
    peak = int(np.argmax(loop))
    return -20 * math.log10(loop[peak]), peak, {name: float(part[peak] / loop[peak]) for name, part in parts.items()}


def build_deck(header, netlist, data, header_text, vdd, temp):
    lines = ["coupling bench: rx_core chain response from the photocurrent, in the dark",
             f".include {header}"]

    # Set the supply and temperature only where the header leaves them out
    if not re.search(r"^\s*\.param\s+vdd\s*=", header_text, re.IGNORECASE | re.MULTILINE):
        lines.append(f".param vdd={vdd}")
    if not re.search(r"^\s*\.temp\b", header_text, re.IGNORECASE | re.MULTILINE):
        lines.append(f".temp {temp}")
    lines += [f".include {netlist}",
              f".include {ROOT / 'benches' / 'loads.inc'}",
              f".include {ROOT / 'benches' / 'core_site.inc'}",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"]
    lines += [f"let z_{name} = mag({probe})" for name, _, probe in CHAIN]
    lines += [f"wrdata {data} " + " ".join(f"z_{name}" for name, _, _ in CHAIN),
              f"echo {FINISHED}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_response(path):
    """Return the frequencies and {chain node: |Z|} of the bench's transfer file."""
    try:
        data = read_wrdata(path, columns=[f"z_{name}" for name, _, _ in CHAIN], minimum_rows=10)
    except ValueError as error:
        raise SimulationError(str(error)) from None

    # read_wrdata has already refused a scale that goes backwards and merged repeated points
    frequency = data["time"]
    if frequency[0] > START_HZ * 1.01 or frequency[-1] < STOP_HZ * 0.99:
        raise SimulationError(f"{path}: frequencies {frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, {name: data[f"z_{name}"] for name, _, _ in CHAIN}


def simulate(folder, header, netlist, vdd, temp):
    data = folder / "coupling_z.dat"
    log = folder / "coupling_ngspice.log"
    deck = folder / "coupling.sp"
    data.unlink(missing_ok=True)
    deck.write_text(build_deck(header, netlist, data, Path(header).read_text(), vdd, temp))

    print(f"coupling: ngspice started on {deck}", flush=True)
    start = time.monotonic()
    run_deck(deck, log, FINISHED, SimulationError)
    print(f"coupling: ngspice finished in {time.monotonic() - start:.1f} s", flush=True)
    return read_response(data)


def main():
    try:
        header = signoff_variable("SIGNOFF_HEADER", NetlistError)
        netlist = signoff_variable("SIGNOFF_NETLIST", NetlistError)
        folder = Path(signoff_variable("SIGNOFF_DIR", NetlistError))
        vdd = signoff_variable("SIGNOFF_VDD", NetlistError)
        temp = signoff_variable("SIGNOFF_TEMP", NetlistError)
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        folder.mkdir(parents=True, exist_ok=True)
        print(f"coupling: corner {corner}, {vdd} V, {temp} C", flush=True)

        # Read the coupling capacitors
        print(f"coupling: reading {CELL} from {netlist}", flush=True)
        coupling = read_coupling(expand_includes(netlist))
        print(f"coupling: {coupling.signal_pairs} capacitors between signal nets", flush=True)
        print(f"c_in_out_ff = {coupling.to_inputs * 1e15:.6g}", flush=True)
        print(f"c_tia_out_ff = {coupling.to_tia * 1e15:.6g}", flush=True)
        for name, farads in coupling.chain.items():
            print(f"coupling: {name} holds {farads * 1e15:.6g} fF to {' and '.join(INPUTS)}", flush=True)

        # Run the chain response and take the loop's peak
        # The response already holds the coupling, so near 10 dB the margin reads about 1 dB low.
        # Keep it that way, because the error is on the safe side and grows as the loop nears unity.
        frequency, transfers = simulate(folder, header, netlist, vdd, temp)
        margin, peak, shares = chain_margin(frequency, transfers, coupling.chain)
        _, parts = chain_loop(frequency, transfers, coupling.chain)
        print(f"coupling: loop peak {10 ** (-margin / 20):.4g} at {frequency[peak] / 1e6:.4g} MHz", flush=True)
        for name, share in shares.items():
            print(f"coupling: {name} carries {100 * share:.1f}% of the peak, and alone would leave "
                  f"{-20 * math.log10(parts[name].max()):.2f} dB", flush=True)
        print(f"chain_gm_db = {margin:.4f}", flush=True)
    except (NetlistError, SimulationError) as error:
        print(f"coupling: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
