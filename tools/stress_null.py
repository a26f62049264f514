#!/usr/bin/env python3
"""Null shift from the drawn diffusion lengths"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahrix.batch import run_deck, signoff_variable  # noqa: E402
from nahrix.wave import read_wrdata  # noqa: E402

CELL = "rx_core"
DIFF = (65, 20)
POLY = (66, 20)
MOS_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
SWEEP = (-4e-6, 4e-6, 1e-9)
FINISHED = "null sweep finished"
MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"


class StressError(RuntimeError):
    pass


def gate_lengths(cell):
    """Return every gate of the cell as (x0, y0, x1, y1, sa, sb) in um.

    Gates run across horizontal diffusion strips, so SA and SB are the distances from the
    gate's left and right edges to the ends of the diffusion island under it.
    """
    diffusion = gdstk.boolean(cell.get_polygons(layer=DIFF[0], datatype=DIFF[1]), [], "or")
    poly = cell.get_polygons(layer=POLY[0], datatype=POLY[1])
    if not diffusion or not poly:
        raise StressError("the cell holds no diffusion or no poly")
    islands = []
    for polygon in diffusion:
        if len(polygon.points) != 4:
            raise StressError(f"diffusion island at {polygon.points[0]} is not a rectangle")
        (x0, y0), (x1, y1) = polygon.bounding_box()
        islands.append((x0, y0, x1, y1))

    gates = []
    for polygon in gdstk.boolean(poly, diffusion, "and"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        inside = [island for island in islands
                  if island[0] <= x0 + 1e-6 and x1 <= island[2] + 1e-6
                  and island[1] <= y0 + 1e-6 and y1 <= island[3] + 1e-6]
        if len(inside) != 1:
            raise StressError(f"gate at ({x0:.3f}, {y0:.3f}) lies in {len(inside)} diffusion islands")
        island = inside[0]
        if abs(y0 - island[1]) > 1e-6 or abs(y1 - island[3]) > 1e-6:
            raise StressError(f"gate at ({x0:.3f}, {y0:.3f}) does not cross its diffusion")
        gates.append((x0, y0, x1, y1, x0 - island[0], island[2] - x1))
    return gates


def run_magic(gds, folder):
    """Extract the GDS with Magic and return the .ext text and its unit in um."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StressError("PDK_ROOT is not set")
    script = folder / "stress_extract.tcl"
    script.write_text("\n".join([
        "drc off",
        f"gds read {gds}",
        f"load {CELL}",
        "select top cell",
        'puts "UNIT [cif scale out]"',
        "extract all",
        "quit -noprompt",
        ""]))
    log = folder / "stress_extract.log"
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk) / MAGIC_RC),
                        str(script)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    match = re.search(r"^UNIT\s+(\S+)", log.read_text(), re.MULTILINE)
    ext = folder / f"{CELL}.ext"
    if not match or not ext.is_file():
        raise StressError(f"Magic wrote no extraction, see {log}")
    return ext.read_text(), float(match.group(1))


def read_ext_devices(text, unit):
    """Return the MOSFETs of a Magic .ext as dicts of model, place, gate and terminals."""
    devices = []
    for line in text.splitlines():
        if not line.startswith("device msubckt "):
            continue
        fields = [field.strip('"') for field in line.split()]
        model = fields[2]
        if model not in MOS_MODELS:
            continue
        x, y = int(fields[3]) * unit, int(fields[4]) * unit
        rest = [field for field in fields[7:] if "=" not in field]
        gate = rest[1]
        terminals = []
        for index in range(4, len(rest) - 2, 3):
            net, attributes = rest[index], rest[index + 2]
            area, perimeter = (0.0, 0.0)
            if "," in attributes:
                area, perimeter = (float(value) for value in attributes.split(","))
            terminals.append((net, round(area * unit * unit, 4), round(perimeter * unit, 3)))
        devices.append({"model": model, "x": x, "y": y, "gate": gate, "terminals": terminals})
    if not devices:
        raise StressError("the extraction holds no MOSFET")
    return devices


def parameter(fields, name):
    for field in fields:
        if field.lower().startswith(name + "="):
            return float(field.split("=", 1)[1])
    raise StressError(f"no {name}= in {' '.join(fields)}")


def device_key(model, gate, terminals):
    return model, gate, tuple(sorted(terminals))


def annotate(netlist, devices, gates):
    """Return the netlist with sa and sb on every MOSFET, and the distances that it placed.

    Devices are paired with the extraction by model, nets and junction sizes, so two devices
    that this leaves interchangeable are truly in parallel and may take each other's place.
    Dummies, whose four terminals share one net, are left as they are.
    """
    # Name the extraction's unlabelled nets as the netlist does
    lines = netlist.splitlines()
    mosfets = []
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5] in MOS_MODELS:
            mosfets.append((number, fields))
    if not mosfets:
        raise StressError("the netlist holds no MOSFET")
    netlist_nets = {net for _, fields in mosfets for net in fields[1:5]}
    ext_nets = {device["gate"] for device in devices}
    ext_nets.update(net for device in devices for net, _, _ in device["terminals"])
    rename = {net: net for net in ext_nets & netlist_nets}
    left_ext, left_netlist = sorted(ext_nets - netlist_nets), sorted(netlist_nets - ext_nets)
    if len(left_ext) != len(left_netlist) or len(left_ext) > 1:
        raise StressError(f"cannot pair the nets {left_ext} with {left_netlist}")
    rename.update(zip(left_ext, left_netlist))

    # Place each extracted device on its drawn gate
    pool = {}
    for device in devices:
        here = [gate for gate in gates
                if gate[0] - 1e-6 <= device["x"] <= gate[2] + 1e-6 and gate[1] - 1e-6 <= device["y"] <= gate[3] + 1e-6]
        if len(here) != 1:
            raise StressError(f"device at ({device['x']:.3f}, {device['y']:.3f}) lies on {len(here)} drawn gates")
        terminals = [(rename[net], area, perimeter) for net, area, perimeter in device["terminals"]]
        key = device_key(device["model"], rename[device["gate"]], terminals)
        pool.setdefault(key, []).append(here[0][4:6])

    placed = []
    for number, fields in mosfets:
        drain, gate, source, body = fields[1:5]
        if drain == gate == source == body:
            continue
        terminals = [(drain, round(parameter(fields, "ad"), 4), round(parameter(fields, "pd"), 3)),
                     (source, round(parameter(fields, "as"), 4), round(parameter(fields, "ps"), 3))]
        key = device_key(fields[5], gate, terminals)
        if not pool.get(key):
            raise StressError(f"no drawn device for {fields[0]} ({' '.join(fields[1:6])})")
        sa, sb = pool[key].pop()
        lines[number] = f"{lines[number]} sa={sa:.4f} sb={sb:.4f}"
        placed.append((fields[0], gate, fields[5], sa, sb))
    return "\n".join(lines) + "\n", placed


def find_null(current, difference):
    """Return the input current at which rx_out first crosses vref, rising."""
    current, difference = np.asarray(current), np.asarray(difference)
    above = difference >= 0
    if above[0] or not above[-1]:
        raise StressError("rx_out does not cross vref inside the sweep")
    index = int(np.argmax(above))
    x0, x1 = current[index - 1], current[index]
    y0, y1 = difference[index - 1], difference[index]
    return x0 + (x1 - x0) * (-y0) / (y1 - y0) + 0.0


def build_deck(header, netlist, data):
    start, stop, step = SWEEP
    return "\n".join([
        "rx_core null at rx_in",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vpd pd 0 {vdd}",
        "iph pd rx_in dc 0",
        "xcore rx_in rx_in tia_out la_mid la_mid rx_out vref vdd 0 rx_core",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc iph {start:g} {stop:g} {step:g}",
        "let difference = v(rx_out) - v(vref)",
        f"wrdata {data} difference",
        f"echo {FINISHED}",
        ".endc",
        ".end",
        ""])


def simulate(folder, header, netlist, name):
    data = folder / f"{name}.dat"
    log = folder / f"{name}.log"
    deck = folder / f"{name}.sp"
    data.unlink(missing_ok=True)
    deck.write_text(build_deck(header, netlist, data))
    start = time.monotonic()
    run_deck(deck, log, FINISHED, StressError)
    try:
        sweep = read_wrdata(data, columns=("difference",), minimum_rows=100)
    except ValueError as error:
        raise StressError(str(error)) from None
    null = find_null(sweep["time"], sweep["difference"])
    print(f"stress: {name} null {null * 1e6:.4f} uA, ngspice {time.monotonic() - start:.1f} s", flush=True)
    return null


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / f"{CELL}.gds"))
    arguments = parser.parse_args()
    try:
        header = signoff_variable("SIGNOFF_HEADER", StressError)
        netlist = Path(signoff_variable("SIGNOFF_NETLIST", StressError))
        folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="stress_"))
        folder.mkdir(parents=True, exist_ok=True)
        print(f"stress: corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {arguments.gds}", flush=True)

        # Measure the drawn gates and pair them with the netlist
        library = gdstk.read_gds(arguments.gds)
        cells = [cell for cell in library.top_level() if cell.name == CELL]
        if not cells:
            raise StressError(f"{arguments.gds} has no top cell {CELL}")
        gates = gate_lengths(cells[0])
        ext, unit = run_magic(Path(arguments.gds).resolve(), folder)
        annotated, placed = annotate(netlist.read_text(), read_ext_devices(ext, unit), gates)
        copy = folder / f"{CELL}_stress.spice"
        copy.write_text(annotated)
        nearest = min(placed, key=lambda item: min(item[3], item[4]))
        print(f"stress: sa and sb on {len(placed)} devices in {copy}; nearest edge "
              f"{min(nearest[3], nearest[4]):.2f} um ({nearest[0]}, gate {nearest[1]})", flush=True)
        print("stress: every device has nf=1, so sd does not apply", flush=True)

        # Sweep the photocurrent on both netlists
        plain = simulate(folder, header, netlist, "plain")
        stressed = simulate(folder, header, copy, "stress")
        print(f"null_ua = {plain * 1e6:.4f}", flush=True)
        print(f"null_stress_ua = {stressed * 1e6:.4f}", flush=True)
        print(f"null_shift_ua = {(stressed - plain) * 1e6:.4f}", flush=True)
    except (StressError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
