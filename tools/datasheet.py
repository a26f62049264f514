#!/usr/bin/env python3
"""Datasheet generator"""

import argparse
import collections
import csv
import datetime
import fnmatch
import hashlib
import importlib.util
import json
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402
from nahrix import model  # noqa: E402
from nahrix.config import load_config, load_corners  # noqa: E402
from nahrix.eye import mid_eye_errors, sent_eye_opening  # noqa: E402
from nahrix.prbs import prbs7  # noqa: E402
from nahrix.revision import revision  # noqa: E402
from nahrix.wave import read_wrdata  # noqa: E402

CONFIGS = {"nahrix": Path("signoff/nahrix.toml"), "rx_core": Path("signoff/rx_core.toml")}
PENDING = Path("signoff/pending")
RUNS = Path("build/signoff")
SUMMARY = Path("build/yield/summary.json")
SIMULATIONS = Path("build/datasheet")
DOCUMENT = Path("doc/datasheet.md")
FIGURES = Path("doc/datasheet")
LAYOUT_PLOT = Path("doc/rx_core_layout.png")
TOP = Path("ip/rx_top.sp")
LOGIC = Path("rtl/cal_sar.sv")
COMMAND = "make datasheet (python3 tools/datasheet.py)"
CORNERS = ("tt", "ss_cold", "ss_cold_low_r", "ss_hot", "ff_cold")
MAX_JOBS = 2
TIMEOUT_S = 900
CALIBRATION_END = 2.5e-6
HEADER = ["row", "where", "value", "unit", "netlist"]
PRINT_LOCK = threading.Lock()
SUMMARY_CORNER_KEYS = ("threshold_yield", "residual_sigma_ua", "residual_worst_ua", "ber_20u", "ber_10u")
RATES = (("622.08 Mb/s", "1.6075 ns", "receiver", "noise"),
         ("1.25 Gb/s", "0.8 ns", "receiver_1g25", "noise_875m"),
         ("2.5 Gb/s", "0.4 ns", "receiver_2g5", "noise_1g75"))


class DatasheetError(Exception):
    pass


class Simulation(NamedTuple):
    bench: str
    corner: str
    ipp: str = ""

    @property
    def name(self):
        return f"{self.bench}_{self.corner}" + (f"_{self.ipp}" if self.ipp else "")

    @property
    def out(self):
        return SIMULATIONS / self.name


def report(text):
    with PRINT_LOCK:
        sys.stdout.write(f"datasheet: {text}\n")
        sys.stdout.flush()


def load_receiver_post():
    """Load the receiver's post script as a module, for its timing constants."""
    path = ROOT / "benches" / "post" / "receiver.py"
    spec = importlib.util.spec_from_file_location("receiver_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RECEIVER = load_receiver_post()


# Limits and results

def load_rows(path):
    """Return the spec rows of a configuration and of everything it includes."""
    try:
        return load_config(ROOT, path)[1]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_values(path):
    """Return {row: [(value, where, unit, netlist)]} from a values.csv that signoff wrote."""
    path = Path(path)
    if not (ROOT / path).is_file():
        raise DatasheetError(f"{path} is missing; run `make signoff` first")
    try:
        lines = list(csv.reader((ROOT / path).read_text().splitlines()))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(HEADER)}; run `make signoff` again")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields or an empty name, expected {len(HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {fields[2]!r} is not finite")
        values.setdefault(fields[0], []).append((value, fields[1], fields[3], fields[4]))
    return values


def worst(values, minimum=None, maximum=None):
    """Return the (value, where) pair nearest to failing its limits, or None without limits."""
    if not values:
        raise ValueError("no values")
    if minimum is None and maximum is None:
        return None
    margins = []
    for value, where in values:
        room = [value - minimum] if minimum is not None else []
        room += [maximum - value] if maximum is not None else []
        margins.append((min(room), value, where))
    _, value, where = min(margins, key=lambda item: item[0])
    return value, where


def limit_text(row):
    minimum, maximum = row.get("min"), row.get("max")
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}"
    if minimum is not None:
        return f"at least {minimum:g}"
    if maximum is not None:
        return f"at most {maximum:g}"
    return ""


def number(value):
    return f"{value:.5g}"


def read_pending(path=PENDING):
    pending = {}
    if not (ROOT / path).is_file():
        return pending
    for line in (ROOT / path).read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key and not key.startswith("#"):
            pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        name, _, rest = key.partition(":")
        check, _, item = rest.partition(":")
        if fnmatch.fnmatch(config, name) and check == "spec" and fnmatch.fnmatch(row, item or "*"):
            return reason
    return ""


def shown(path):
    """Return a path as the page may print it: inside the tree relative to it, elsewhere by its name alone."""
    path = Path(path)
    if not path.is_absolute():
        return str(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return path.name


def check_portable(text):
    """Refuse a page that names a folder of the machine that wrote it."""
    for folder in {str(ROOT), str(Path.home())}:
        if folder in text:
            raise DatasheetError(f"the page would name the folder {folder} of this machine")


def stamp(path):
    moment = datetime.datetime.fromtimestamp((ROOT / path).stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def run_record(folder):
    """Return the verdict, finishing time, row statuses and input changes of one signoff run folder."""
    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    record = {"folder": folder, "values": values, "verdict": "no report.json", "time": "", "changed": None,
              "statuses": None}
    report = ROOT / folder / "report.json"
    if report.is_file():
        try:
            data = json.loads(report.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise DatasheetError(f"{shown(report)}: unreadable ({error})") from None
        if not isinstance(data, dict) or not isinstance(data.get("checks"), dict) or "verdict" not in data:
            raise DatasheetError(f"{shown(report)}: no verdict or checks, not a sign-off report")
        record["verdict"] = f"SIGNOFF {data['verdict']}"
        record["time"] = stamp(report)

        # Keep the run's own word on each row; a run without the spec check judged none
        spec = data["checks"].get("spec")
        record["statuses"] = {}
        if isinstance(spec, dict):
            items = spec.get("items")
            if not isinstance(items, list) or not all(isinstance(item, dict) and "name" in item and "status" in item
                                                      for item in items):
                raise DatasheetError(f"{shown(report)}: the spec check's items are not a list of named statuses")
            record["statuses"] = {item["name"]: str(item["status"]) for item in items}
        inputs = data.get("inputs", {})
        record["changed"] = sorted(name for name, digest in inputs.items()
                                   if not (ROOT / name).is_file()
                                   or hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != digest)
    elif (ROOT / values).is_file():
        record["time"] = stamp(values)
    return record


def extracted_cells(folder, bench):
    """Return the cells that a run simulated from an extraction, read from its cells.spice titles."""
    found = set()
    for path in (ROOT / folder).glob(f"spec/{bench}/*/cells.spice"):
        for line in path.read_text().splitlines():
            match = re.match(r"^\* (\w+), extracted", line)
            if match:
                found.add(match.group(1))
    return found


def source_text(row, netlist, extracted):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model, from block runs on the extracted core"
    if bench == "logic":
        return "logic in Icarus"
    if bench == "flow":
        return "routed logic, OpenROAD"
    if netlist == "layout":
        return "extracted layout"
    if netlist == "schematic" and extracted:
        return f"schematic, {', '.join(sorted(extracted))} extracted"
    if netlist == "configured":
        return "own script on the extracted layout" if row.get("cell") or bench == "coupling" else "own script"
    return netlist


def expected_corners(row, corners):
    """Return the corners that a row must hold at: its own, the typical ones for mismatch, or all."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [corner["name"] for corner in corners if corner.get("process") == "tt"]
    return [corner["name"] for corner in corners]


def missing_values(row, places, corners):
    """Return what the run holds no value for: whole corners, or samples at a corner."""
    combinations = math.prod(len(value) for value in row.get("at", {}).values() if isinstance(value, list))
    seen = collections.defaultdict(collections.Counter)
    for where in places:
        corner = where.split()[0].rstrip(",")
        sample = re.search(r"\bsample (\d+)\b", where)
        # a statistic over the samples, such as "ss_cold err_max=1.5u, sigma of 40 samples", holds each of them
        statistic = re.search(r"\bof (\d+) samples\b", where)
        if statistic:
            for index in range(1, int(statistic.group(1)) + 1):
                seen[corner][index] += 1
        else:
            seen[corner][int(sample.group(1)) if sample else 0] += 1
    wanted = range(1, row["samples"] + 1) if row.get("samples") else [0]
    missing = []
    for corner in expected_corners(row, corners):
        lacking = [sample for sample in wanted if seen[corner][sample] < combinations]
        if len(lacking) == len(wanted):
            missing.append(corner)
        elif lacking:
            missing.append(f"{corner} sample {', '.join(str(sample) for sample in lacking)}")
    return missing


def row_status(run_status, missing):
    """Return a row's status: met or not met from the sign-off report alone, and whether a value is missing."""
    if run_status is None:
        status = "not judged by the run"
    else:
        status = {"pass": "met", "fail": "not met"}.get(run_status, f"{run_status} in the run")
    if missing:
        status = f"incomplete, no value at {'; '.join(missing)}" + ("" if status == "met" else f" ({status})")
    return status


def result_rows(config, run, pending, path=None):
    """Return one table line for each spec row of a configuration."""
    path = path or CONFIGS[config]
    rows = load_rows(path)
    corners = load_corners(ROOT, path)
    values = read_values(run["values"])
    lines = []
    for name, row in rows.items():
        found = values.get(name, [])
        limit = limit_text(row)
        if row.get("stretch"):
            limit = f"{limit} (stretch)" if limit else "stretch, reported"
        if not found:
            reason = pending_reason(pending, config, name) or "no figure in the run"
            lines.append([name, limit, "not run", "", "", "", reason])
            continue
        source = source_text(row, found[0][3], extracted_cells(run["folder"], row["figure"].split(".")[0]))
        unit = found[0][2]
        pairs = [(value, where) for value, where, _, _ in found]
        missing = missing_values(row, [where for _, where in pairs], corners)
        picked = worst(pairs, row.get("min"), row.get("max"))
        if picked is None:
            low, high = min(pairs), max(pairs)
            status = "reported" + (f", incomplete, no value at {'; '.join(missing)}" if missing else "")
            lines.append([name, limit, f"{number(low[0])} to {number(high[0])}", unit,
                          f"{len(pairs)} values", source, status])
            continue
        value, where = picked
        if run["statuses"] is None:
            status = "no sign-off report"
        else:
            status = row_status(run["statuses"].get(name), missing)
        if status != "met" and pending_reason(pending, config, name):
            status += f", pending ({pending_reason(pending, config, name)})"
        if row.get("stretch"):
            status += ", gates nothing"
        lines.append([name, limit, number(value), unit, where, source, status])
    return lines


# Model summary

def read_summary(path):
    path = Path(path)
    if not (ROOT / path).is_file():
        raise DatasheetError(f"{path} is missing; run `make yield` first")
    try:
        data = json.loads((ROOT / path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    missing = [key for key in ("command", "n", "seed", "source", "corners") if key not in data]
    if missing or not isinstance(data.get("corners"), dict) or not data["corners"]:
        raise DatasheetError(f"{path}: missing {', '.join(missing) or 'corners'}")
    for corner, figures in data["corners"].items():
        lacking = [key for key in SUMMARY_CORNER_KEYS if key not in figures]
        lacking += [f"{key}.{part}" for key in ("ber_20u", "ber_10u") if key in figures
                    for part in ("median", "worst") if part not in figures[key]]
        if lacking:
            raise DatasheetError(f"{path}: corner {corner} lacks {', '.join(lacking)}")
        numbers = [figures[key] for key in SUMMARY_CORNER_KEYS[:3]]
        numbers += [figures[key][part] for key in ("ber_20u", "ber_10u") for part in ("median", "worst")]
        if not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                   for item in numbers):
            raise DatasheetError(f"{path}: corner {corner} holds a figure that is not a finite number")
    return data


# Simulations

def data_folder(simulation):
    """Return the run folder that signoff sim made for the corner, without a row's own parameters."""
    folder = ROOT / simulation.out / "spec" / simulation.bench / simulation.corner
    if simulation.ipp:
        folder = folder.with_name(f"{simulation.corner}_ipp_{simulation.ipp}")
    if not folder.is_dir():
        raise DatasheetError(f"{folder.relative_to(ROOT)} is missing; see {simulation.out}.log")
    return folder


def simulate(simulation, reuse):
    command = ["signoff", "sim", str(CONFIGS["nahrix"]), simulation.bench, "--corner", simulation.corner,
               "--samples", "0", "-j", "1", "--out", str(simulation.out)]
    if simulation.ipp:
        command += ["--at", f"ipp={simulation.ipp}"]
    log = ROOT / f"{simulation.out}.log"
    if reuse and log.is_file() and (ROOT / simulation.out / "spec").is_dir():
        report(f"{simulation.name} reused")
        return simulation
    report(f"{simulation.name} started")
    start = time.monotonic()
    (ROOT / SIMULATIONS).mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        log.write_text(" ".join(command) + f"\ntimed out after {TIMEOUT_S} s\n")
        raise DatasheetError(f"{simulation.name}: timed out after {TIMEOUT_S} s") from None
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    report(f"{simulation.name} finished in {time.monotonic() - start:.0f} s "
           f"(exit status {result.returncode})")
    if result.returncode not in (0, 1):
        raise DatasheetError(f"{simulation.name}: signoff sim exited with {result.returncode}; see {log}")
    return simulation


def run_all(simulations, reuse, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, simulation, reuse) for simulation in simulations]
        errors = []
        for future in futures:
            try:
                future.result()
            except DatasheetError as error:
                errors.append(str(error))
    if errors:
        raise DatasheetError("; ".join(errors))


def read_record(simulation, name, columns=()):
    path = data_folder(simulation) / name
    try:
        return read_wrdata(path, columns), path
    except ValueError as error:
        raise DatasheetError(f"{simulation.name}: {error}") from None


def scored_start(simulation, folder):
    """Return the UI and the first scored bit's time from the stimulus that the run printed."""
    try:
        stimulus = RECEIVER.read_stimulus(folder)
    except ValueError as error:
        raise DatasheetError(f"{simulation.name}: {error}") from None
    return stimulus.ui, stimulus.t0 + RECEIVER.PREAMBLE * stimulus.ui


def caption(text, simulations, tree):
    names = list(dict.fromkeys(simulation.name for simulation in simulations))
    where = f"{SIMULATIONS}/{names[0]}" if len(names) == 1 else f"{SIMULATIONS} ({', '.join(names)})"
    times = sorted(stamp(data_folder(simulation) / "run.log") for simulation in simulations)
    netlist = extracted_cells(simulations[0].out, simulations[0].bench)
    drawn = f", {', '.join(sorted(netlist))} extracted and the other blocks from schematics" if netlist else ""
    return f"{text} Run: `signoff sim` in {where}, {times[-1]}, {tree}{drawn}."


# Figures

def figure_response(tree):
    runs = [Simulation("ac", corner) for corner in CORNERS]
    curves = {}
    for simulation in runs:
        record, _ = read_record(simulation, "ac.dat", ["zr"])
        curves[simulation.corner] = (record["time"], record["zr"])
    text = caption("Response from the photocurrent to rx_out at the five corners, with the trimmed code "
                   "and the 200 fF photodiode.", runs, tree)
    path = ROOT / FIGURES / "response.png"
    return path, text, plots.plot_response(curves, path, COMMAND, text)


def eye_of(simulation):
    record, path = read_record(simulation, "rx.dat", ["v(rx_out)", "v(xtop.xrx.vref)"])
    ui, start = scored_start(simulation, path.parent)
    t, v, vref = record["time"], record["v(rx_out)"], record["v(xtop.xrx.vref)"]
    phase = plots.crossing_phase(t, v, vref, start, ui, RECEIVER.SCORED)
    scored = (t >= start) & (t <= start + RECEIVER.SCORED * ui)
    threshold = float(vref[scored].mean())
    traces = plots.eye_traces(t, v, start, ui, RECEIVER.SCORED, phase)

    # Align the sent bits as the receiver's post script does, then split the mid-eye levels by them
    sent = prbs7(RECEIVER.PREAMBLE + RECEIVER.SCORED)[RECEIVER.PREAMBLE:]
    try:
        eye = mid_eye_errors(t, v, vref, start, ui, sent, RECEIVER.MAX_LATENCY)
        opening = sent_eye_opening(t, v, start, ui, sent, eye.offset_ui, eye.latency_ui)
    except ValueError as error:
        raise DatasheetError(f"{simulation.name}: {error}") from None
    return traces, threshold, opening


def figure_eye(tree):
    runs = [Simulation("receiver", "ss_cold", "20u"), Simulation("receiver", "ss_cold", "10u")]
    eyes, openings = [], []
    for simulation, label in zip(runs, ("20 uA pp", "10 uA pp")):
        traces, threshold, opening = eye_of(simulation)
        eyes.append((f"ss_cold, {label}", traces, threshold))
        openings.append(f"{opening * 1e3:.0f} mV at {label}")
    text = caption(f"Eye of rx_out at ss_cold over the {RECEIVER.SCORED} scored PRBS7 bits of the noiseless "
                   f"transient, with the mean vref dashed. The opening at mid-eye is {' and '.join(openings)}.",
                   runs, tree)
    path = ROOT / FIGURES / "eye_ss_cold.png"
    return path, text, plots.plot_eyes(eyes, path, COMMAND, text)


def figure_calibration(tree):
    simulation = Simulation("receiver", "tt", "20u")
    record, _ = read_record(simulation, "rx.dat", ["v(rx_out)", "v(xtop.xrx.vref)", "v(done)"] + RECEIVER.BITS)
    t = record["time"]
    keep = t <= CALIBRATION_END
    level = corner_vdd(simulation.corner) / 2
    code = plots.code_numbers([record[name][keep] for name in RECEIVER.BITS], level)
    final = int(code[-1])
    text = caption(f"Calibration at tt with the light at its mean. The search ends on code {final} "
                   "and done switches on the half step.", [simulation], tree)
    path = ROOT / FIGURES / "calibration_tt.png"
    size = plots.plot_calibration(t[keep], record["v(rx_out)"][keep], record["v(xtop.xrx.vref)"][keep], code,
                                  record["v(done)"][keep], path, COMMAND, text)
    return path, text, size


def figure_dac(tree):
    simulation = Simulation("dac", "tt")
    record, _ = read_record(simulation, "dac.dat", ["ioff", "ion"])
    if len(record["time"]) != 64:
        raise DatasheetError(f"dac.dat of {simulation.name} holds {len(record['time'])} codes, not 64")
    lsb, dnl = model.linearity(record["ioff"])
    worst_step = int(abs(dnl).argmax())
    text = caption(f"DAC sink current at tt against code, with the half step off and on, and the DNL of each "
                   f"step against the mean step of {lsb * 1e6:.3f} uA. The largest DNL is {dnl[worst_step]:+.3f} "
                   f"LSB, from code {worst_step} to {worst_step + 1}.", [simulation], tree)
    path = ROOT / FIGURES / "dac_tt.png"
    size = plots.plot_dac(record["time"], record["ioff"] * 1e6, record["ion"] * 1e6, dnl, path, COMMAND, text)
    return path, text, size


def figure_startup(tree):
    simulation = Simulation("startup", "tt")
    folder = data_folder(simulation)
    paths = sorted(folder.glob("startup_*.dat"), key=lambda path: float(path.stem.split("_", 1)[1]))
    if len(paths) != 2:
        raise DatasheetError(f"{folder}: expected startup_0.dat and one from vdd, found {len(paths)} files")
    records = []
    for path in paths:
        try:
            data = read_wrdata(path, ["v(rx_in)", "v(xtop.xrx.xcore.xla_n2)", "v(xtop.xrx.vref)", "iref", "isink"])
        except ValueError as error:
            raise DatasheetError(f"{simulation.name}: {error}") from None
        rail = path.stem.split("_", 1)[1]
        nodes = {"rx_in": data["v(rx_in)"], "LA2 out": data["v(xtop.xrx.xcore.xla_n2)"],
                 "vref": data["v(xtop.xrx.vref)"]}
        currents = {"DAC reference": plots.settled_fraction(data["iref"]),
                    "DAC sink": plots.settled_fraction(data["isink"])}
        records.append((f"{float(rail):g} V", data["time"], nodes, currents))
    text = caption("Start-up at tt with every self-biased node released from 0 V (solid) and from vdd (dashed). "
                   "The DAC reference and sink currents are shown against their final values.",
                   [simulation], tree)
    path = ROOT / FIGURES / "startup_tt.png"
    return path, text, plots.plot_startup(records, path, COMMAND, text)


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def top_ports():
    text = (ROOT / TOP).read_text()
    match = re.search(r"^\.subckt\s+rx_top\s+(.+)$", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{TOP}: no .subckt rx_top")
    return match.group(1).split()


def logic_ports():
    text = (ROOT / LOGIC).read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", text, re.M)
    if not ports:
        raise DatasheetError(f"{LOGIC}: no ports found")
    return [(name + (width or ""), direction) for direction, width, name in ports]


TOP_PINS = {
    "rx_in": ("input", "photodiode anode (the photocurrent flows in, and the DAC sinks from it)"),
    "tia_out": ("output", "TIA output, for monitoring only"),
    "rx_out": ("output", "limited data for your sampler, high for an optical one"),
    "clk": ("input", "20 MHz calibration clock, to the comparator through the clock buffer"),
    "cmp": ("output", "comparator decision, to cal_sar"),
    "b5..b0": ("input", "DAC code from cal_sar, b5 the most significant bit"),
    "done": ("input", "switches on the DAC's half-step sink, driven by cal_sar's done"),
    "vdd": ("supply", "1.62 to 1.98 V"),
    "vss": ("supply", "ground"),
}

LOGIC_PINS = {
    "clk": "calibration clock, the same 20 MHz as rx_top's clk",
    "rst_n": "asynchronous reset, active low, whose release starts the search",
    "cmp": "comparator decision from rx_top's cmp, sampled on the falling clock edge",
    "code[5:0]": "DAC code to rx_top's b5..b0, 32 (100000) in reset",
    "done": "asserted when the search ends, and held until the next reset; drives rx_top's done",
}


def pin_tables():
    ports = top_ports()
    grouped = []
    for port in ports:
        if re.fullmatch(r"b\d", port):
            if "b5..b0" not in grouped:
                grouped.append("b5..b0")
        else:
            grouped.append(port)
    unknown = [port for port in grouped if port not in TOP_PINS]
    if unknown or set(grouped) != set(TOP_PINS):
        raise DatasheetError(f"{TOP}: rx_top ports {' '.join(ports)} differ from the pin table")
    logic = logic_ports()
    if {name for name, _ in logic} != set(LOGIC_PINS):
        raise DatasheetError(f"{LOGIC}: cal_sar ports {' '.join(name for name, _ in logic)} differ from the pin table")
    top = table(["pin", "direction", "function"], [[f"`{port}`", *TOP_PINS[port]] for port in grouped])
    sar = table(["pin", "direction", "function"], [[f"`{name}`", direction, LOGIC_PINS[name]]
                                                   for name, direction in logic])
    return top, sar


def rate_table(rows):
    """Return the receiver's data rates with the rows that hold each one."""
    lines = []
    for rate, ui, bench, noise in RATES:
        names = [name for name, row in rows.items() if row["figure"].split(".")[0] == bench]
        if not names or noise not in rows:
            raise DatasheetError(f"no rows for bench {bench} or no row {noise} in {CONFIGS['nahrix']}")
        lines.append([rate, ui, bench, ", ".join(names), noise])
    return table(["data rate", "UI", "bench", "rows", "noise row"], lines)


def error_rate(figures, part):
    """An error rate as a power of ten where the summary gives its logarithm, since most underflow."""
    logarithm = figures.get(f"log10_{part}")
    if isinstance(logarithm, (int, float)) and math.isfinite(logarithm):
        return f"1e{logarithm:.0f}"
    return f"{figures[part]:.3g}"


def model_section(summary, path, tree):
    data = summary
    rows = []
    for corner, figures in data["corners"].items():
        rows.append([corner, f"{figures['threshold_yield']:.4g}", f"{figures['residual_sigma_ua']:.3g}",
                     f"{figures['residual_worst_ua']:.3g}",
                     error_rate(figures['ber_20u'], 'median'), error_rate(figures['ber_20u'], 'worst'),
                     error_rate(figures['ber_10u'], 'median'), error_rate(figures['ber_10u'], 'worst')])
    lines = [
        "## Model",
        "",
        "Every figure in this section comes from the Python model of the calibration, not from a transistor run. "
        f"The model ran {data['n']} mismatch draws with seed {data['seed']} (`{data['command']}`), and its summary "
        f"names its source as {data['source']}. The summary was read from {shown(path)}, written {stamp(path)}, "
        f"on {tree}.",
        "",
        "The share within 1.5 uA is the fraction of draws whose threshold error after calibration lies within "
        "1.5 uA of the mean photocurrent. The residual is that error in uA. The bit-error rates are the "
        "median and the worst that the model predicts over the draws.",
        "",
    ]
    lines += table(["corner", "share within 1.5 uA", "residual sigma (uA)", "worst residual (uA)",
                    "BER at 20 uA pp, median", "worst", "BER at 10 uA pp, median", "worst"], rows)
    return lines


def rates_text(with_ui=False):
    rates = [f"{rate} (UI {ui})" if with_ui else rate for rate, ui, _, _ in RATES]
    return ", ".join(rates[:-1]) + " or " + rates[-1]


def write_document(records, results, summary, summary_path, figures, tree):
    top, sar = pin_tables()
    lines = [
        f"<!-- Written by {COMMAND}; edit the script, not this file. -->",
        "",
        "# Nahrix receiver front end",
        "",
        f"Nahrix is the receive front end of a short-reach fiber link at {rates_text()}, in SKY130. You connect a "
        "photodiode from vdd to `rx_in`, and the receiver gives you data at logic swing on `rx_out` for your "
        "own sampler. A resistive-feedback inverter TIA turns the photocurrent into a voltage, and a limiting "
        "amplifier of three inverter stages (plain, resistive feedback, plain) brings it to logic swing. An "
        "optical one drives `rx_out` high. The receiver fingers are nfet_01v8_lvt and pfet_01v8_lvt devices, "
        "and the calibration blocks use nfet_01v8 and pfet_01v8.",
        "",
        "The decision threshold is the crossover voltage `vref` of a replica inverter. A 6-bit current DAC at "
        "the TIA input sinks part of the photocurrent, and its code is set once after reset by a "
        "successive-approximation search in the calibration logic cal_sar. Because that search runs with the "
        "light at its mean, it cancels the mean photocurrent and the front end's own offset together.",
        "",
        "## Calibration",
        "",
        "Hold `rst_n` low while the supply and the clock come up and the self-biased nodes settle (the startup "
        "row gives that time). The laser must be on and unmodulated at its mean power from reset release until "
        "`done` is asserted. In reset the code is 32. "
        "After release, cal_sar tries one bit a time from the most significant, four clock cycles each. It "
        "keeps a trial bit while the filtered `rx_out` stays above the filtered `vref`, because more code lowers "
        "`rx_out`. A plain search stops one step short of balance, so `done` also switches on a half-step sink "
        "that centres the remaining error. The code then holds until the next reset, and you can start sending "
        "data. The time from reset release to `done` is the cal_time row in the results.",
        "",
        "## Pins",
        "",
        "rx_top holds the whole analog receiver.",
        "",
        *top,
        "",
        "cal_sar is the calibration logic, in SystemVerilog.",
        "",
        *sar,
        "",
        "## Operating conditions",
        "",
        *table(["condition", "value"], [
            ["supply (vdd)", "1.62 to 1.98 V"],
            ["temperature", "0 to 85 C"],
            ["data rate", rates_text(with_ui=True)],
            ["calibration clock", "20 MHz"],
            ["photodiode capacitance", "200 fF"],
            ["mean photocurrent", "15 uA"],
            ["data swing", "20 uA pp (10 uA pp as a stretch goal)"],
        ]),
        "",
        "Each data rate has its own receiver bench, with its own PRBS7 stimulus, and its own rows.",
        "",
        *rate_table(load_rows(CONFIGS["nahrix"])),
        "",
        "A row is judged at these corners of process, supply, temperature and passives, or at the corners "
        "that it names. Whether it holds there is the sign-off run's verdict in the results.",
        "",
        *table(["corner", "process", "supply (V)", "temperature (C)", "resistors and capacitors"], [
            [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typical")] for corner in load_corners(ROOT, CONFIGS["nahrix"])]),
        "",
        "## Results",
        "",
        "The figures below are read from the last sign-off runs, listed here. A run's inputs are compared "
        "with the files now in the tree. A built GDS carries the time of its build, so a rebuild differs from "
        "the run's copy even where its script is unchanged.",
        "",
    ]
    lines += run_table(records)
    lines += [
        "",
        f"The tree was at {tree} when this page was written. The worst figure is the one nearest to its limit, "
        "and the column \"from\" gives the netlists that the run simulated. The status is the sign-off report's "
        "verdict on the row. A row that lacks a value at one of its corners or samples is listed as incomplete, "
        "and a row that the runs hold no figure for as not run, with the reason from the pending list.",
        "",
    ]
    result_table = []
    for name, lines_of_run in results.items():
        result_table += [[*line[:2], " ".join(part for part in line[2:4] if part), *line[4:6], line[6], name]
                         for line in lines_of_run]
    lines += table(["row", "limit", "worst", "where", "from", "status", "run"], result_table)
    lines += ["", status_summary([line[5] for line in result_table]), ""]
    lines += model_section(summary, summary_path, tree)
    lines += ["", "## Plots", "",
              "Each plot comes from its own `signoff sim` run, made by the command that wrote this page. "
              "These are separate runs from the sign-off runs in the results.", ""]
    for path, text, _ in figures:
        lines += [f"![{path.stem}](datasheet/{path.name})", "", text, ""]
    lines += ["## Layout", "",
              "rx_core (the TIA, the limiting amplifier and the replica) is drawn by a script in two rows. The "
              "plot is written by `make layout`.", "",
              f"![rx_core layout]({LAYOUT_PLOT.name})", ""]
    text = "\n".join(lines)
    check_portable(text)
    (ROOT / DOCUMENT).write_text(text)


def run_table(records):
    """Return the table of sign-off runs, with their folders as the page may print them."""
    lines = []
    for name, record in records.items():
        changed = record["changed"]
        if changed is None:
            inputs = "not recorded"
        elif changed:
            inputs = f"{len(changed)} changed since ({', '.join(changed[:4])}{', ...' if len(changed) > 4 else ''})"
        else:
            inputs = "unchanged"
        lines.append([name, f"`{shown(record['folder'])}`", record["time"], record["verdict"], inputs])
    return table(["run", "folder", "finished", "verdict", "inputs"], lines)


def status_summary(statuses):
    """Return one sentence that counts the rows by their status."""
    counts = collections.Counter(
        "met" if status.startswith("met") else
        "not met" if status.startswith("not met") else
        "incomplete" if status.startswith("incomplete") else
        "reported" if status.startswith("reported") else "without a verdict" for status in statuses)
    parts = [f"{counts[key]} {key}" for key in ("met", "not met", "incomplete", "without a verdict", "reported")
             if counts[key]]
    return f"Of the {len(statuses)} rows, {', '.join(parts)}."


def corner_vdd(name):
    for corner in load_corners(ROOT, CONFIGS["nahrix"]):
        if corner["name"] == name:
            return float(corner["vdd"])
    raise DatasheetError(f"no corner {name} in {CONFIGS['nahrix']}")


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots.")
    parser.add_argument("--runs", default=str(RUNS), help="folder holding the nahrix and rx_core sign-off runs")
    parser.add_argument("--summary", default=str(SUMMARY), help="summary.json written by make yield")
    parser.add_argument("--reuse", action="store_true", help="keep the plot runs already in build/datasheet")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"simulations at once (at most {MAX_JOBS})")
    arguments = parser.parse_args()
    jobs = max(1, min(arguments.jobs, MAX_JOBS))
    started = time.monotonic()

    try:
        # Read the sign-off results and the model summary
        tree = revision(ROOT)
        pending = read_pending()
        records, results = {}, {}
        for name in CONFIGS:
            records[name] = run_record(Path(arguments.runs) / name)
            report(f"reading {records[name]['values']}")
            results[name] = result_rows(name, records[name], pending)
        summary_path = Path(arguments.summary)
        report(f"reading {summary_path}")
        summary = read_summary(summary_path)

        # Run the plot benches, the receiver first
        simulations = [Simulation("receiver", "ss_cold", "20u"), Simulation("receiver", "tt", "20u"),
                       Simulation("receiver", "ss_cold", "10u"), Simulation("dac", "tt"),
                       Simulation("startup", "tt")] + [Simulation("ac", corner) for corner in CORNERS]
        run_all(simulations, arguments.reuse, jobs)

        # Draw the plots
        (ROOT / FIGURES).mkdir(parents=True, exist_ok=True)
        figures = []
        for draw in (figure_response, figure_eye, figure_calibration, figure_dac, figure_startup):
            figures.append(draw(tree))
            path, _, size = figures[-1]
            report(f"{path.relative_to(ROOT)} written, {size / 1024:.0f} kB")
        if not (ROOT / LAYOUT_PLOT).is_file():
            raise DatasheetError(f"{LAYOUT_PLOT} is missing; run `make layout` first")

        write_document(records, results, summary, summary_path, figures, tree)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    report(f"{DOCUMENT} written in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
