#!/usr/bin/env python3
"""Chain coupling bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahrix.wave import read_wrdata  # noqa: E402

CELL = "rx_core"
OUTPUT = "rx_out"
INPUTS = ("rx_in", "tia_fb")
TIA_OUTPUT = "tia_out"
NETS = (OUTPUT,) + INPUTS + (TIA_OUTPUT,)
CEILING_DB = 100.0
POINTS_PER_DECADE = 100
START_HZ = 1e5
STOP_HZ = 1e10
FAILURE_WORDS = ("error", "singular", "failed", "aborted", "not found", "could not find")
FINISHED = "coupling bench finished"

SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


class NetlistError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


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
    """Return (C from rx_out to rx_in and tia_fb, C from rx_out to tia_out) in farads."""
    subcircuits = read_subcircuits(text)
    if cell not in subcircuits:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    ports, statements = subcircuits[cell]
    present = set(ports)
    for tokens in statements:
        present.update(tokens[1:])
    missing = [name for name in NETS if name not in present]
    if missing:
        raise NetlistError(f".subckt {cell} has no net {', '.join(missing)}")

    # Keep the cell's own nets, prefix the inner ones
    pairs = {}
    collect_capacitors(subcircuits, cell, {port: port for port in ports}, "", 1.0, pairs)
    to_inputs = sum(pairs.get(tuple(sorted((OUTPUT, name))), 0.0) for name in INPUTS)
    to_tia = pairs.get(tuple(sorted((OUTPUT, TIA_OUTPUT))), 0.0)
    return to_inputs, to_tia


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
              f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
              "let zmag = mag(v(rx_out))",
              f"wrdata {data} zmag",
              f"echo {FINISHED}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_response(path):
    try:
        data = read_wrdata(path, columns=("zmag",), minimum_rows=10)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    # read_wrdata has already refused a scale that goes backwards and merged repeated points
    frequency, magnitude = data["time"], data["zmag"]
    if frequency[0] > START_HZ * 1.01 or frequency[-1] < STOP_HZ * 0.99:
        raise SimulationError(f"{path}: frequencies {frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, magnitude


def simulate(folder, header, netlist, vdd, temp):
    data = folder / "coupling_z.dat"
    log = folder / "coupling_ngspice.log"
    deck = folder / "coupling.sp"
    data.unlink(missing_ok=True)
    deck.write_text(build_deck(header, netlist, data, Path(header).read_text(), vdd, temp))

    print(f"coupling: ngspice started on {deck}", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text().lower()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit status {result.returncode}, see {log}")
    for word in FAILURE_WORDS:
        if word in text:
            raise SimulationError(f"'{word}' in {log}")
    if FINISHED not in text:
        raise SimulationError(f"control block did not finish, see {log}")
    print(f"coupling: ngspice finished in {time.monotonic() - start:.1f} s", flush=True)
    return read_response(data)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise NetlistError(f"{name} is not set; run under signoff or set it by hand")
    return value


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = environment("SIGNOFF_VDD")
        temp = environment("SIGNOFF_TEMP")
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        folder.mkdir(parents=True, exist_ok=True)
        print(f"coupling: corner {corner}, {vdd} V, {temp} C", flush=True)

        # Read the coupling capacitors
        print(f"coupling: reading {CELL} from {netlist}", flush=True)
        to_inputs, to_tia = read_coupling(expand_includes(netlist))
        print(f"c_in_out_ff = {to_inputs * 1e15:.6g}", flush=True)
        print(f"c_tia_out_ff = {to_tia * 1e15:.6g}", flush=True)

        # Run the chain response and take the loop peak
        frequency, magnitude = simulate(folder, header, netlist, vdd, temp)
        index = int(np.argmax(magnitude))
        print(f"coupling: largest |Z| {magnitude[index] / 1e3:.4g} kohm at {frequency[index] / 1e6:.4g} MHz",
              flush=True)
        reach = 10 ** (-10 / 20) / np.max(magnitude * 2 * math.pi * frequency)
        print(f"coupling: 10 dB of margin would be left at about {reach * 1e15:.3g} fF of coupling", flush=True)

        # The response already holds the coupling, so near 10 dB the margin reads about 1 dB low.
        # Keep it that way, because the error is on the safe side and grows as the loop nears unity.
        if to_inputs > 0:
            loop = magnitude * 2 * math.pi * frequency * to_inputs
            peak = int(np.argmax(loop))
            margin = min(-20 * math.log10(loop[peak]), CEILING_DB)
            print(f"coupling: loop peak {loop[peak]:.4g} at {frequency[peak] / 1e6:.4g} MHz", flush=True)
        else:
            margin = CEILING_DB
            print(f"note: no capacitor between {OUTPUT} and {' or '.join(INPUTS)} was found, "
                  f"so chain_gm_db is shown at its {CEILING_DB:g} dB ceiling", flush=True)
        print(f"chain_gm_db = {margin:.4f}", flush=True)
    except (NetlistError, SimulationError) as error:
        print(f"coupling: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
