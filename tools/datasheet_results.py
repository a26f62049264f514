"""Datasheet sign-off results"""

import collections
import csv
import datetime
import fnmatch
import hashlib
import importlib.util
import json
import math
import re
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahrix.config import load_config, load_corners, netlist_sources  # noqa: E402

CONFIGS = {"nahrix": Path("signoff/nahrix.toml"), "rx_core": Path("signoff/rx_core.toml")}
PENDING = Path("signoff/pending")
HEADER = ["row", "where", "value", "unit", "netlist"]
SUMMARY_CORNER_KEYS = ("threshold_yield", "residual_sigma_ua", "residual_worst_ua", "ber_20u", "ber_10u")
FROM_SPICE = re.compile(r"^(.+): simulated from the SPICE netlist, with no layout extracted$")
PRINT_LOCK = threading.Lock()


class DatasheetError(Exception):
    pass


def report(text):
    with PRINT_LOCK:
        sys.stdout.write(f"datasheet: {text}\n")
        sys.stdout.flush()


def load_receiver_post():
    """Load the receiver's post script as a module, for its stimulus reader and timing constants."""
    path = ROOT / "benches" / "post" / "receiver.py"
    spec = importlib.util.spec_from_file_location("receiver_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RECEIVER = load_receiver_post()


def shown(path):
    """Return a path as the page may print it: inside the tree relative to it, elsewhere by its name alone."""
    path = Path(path)
    if not path.is_absolute():
        return str(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return path.name


def stamp(path):
    moment = datetime.datetime.fromtimestamp((ROOT / path).stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


# Configuration

def load_rows(path):
    """Return the spec rows of a configuration and of everything it includes."""
    try:
        return load_config(ROOT, path)[1]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def library_cells(path):
    """Return the cells that a configuration and its includes list in [library] or as [[cell]]."""
    try:
        data = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    cells = list(data.get("library", {}).get("cells", []))
    cells += [cell["name"] for cell in data.get("cell", []) if "name" in cell]
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        cells += library_cells(included)
    return set(cells)


# Limits and results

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


# Sign-off report

def check_items(report_path, check, data):
    items = data.get("items")
    if not isinstance(items, list) or not all(isinstance(item, dict) and "name" in item and "status" in item
                                              for item in items):
        raise DatasheetError(f"{shown(report_path)}: the {check} check's items are not a list of named statuses")
    return items


def spice_cells(report_path, spec):
    """Return the cells that the spec check notes as simulated from their SPICE netlists."""
    notes = spec.get("notes", [])
    if not isinstance(notes, list):
        raise DatasheetError(f"{shown(report_path)}: the spec check's notes are not a list")
    cells = set()
    for note in notes:
        match = FROM_SPICE.match(str(note))
        if match:
            cells |= {name.strip() for name in match.group(1).split(",")}
    return cells


def run_record(folder):
    """Return the verdict, finishing time, row statuses, extraction notes and input changes of one signoff run."""
    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    record = {"folder": folder, "values": values, "verdict": "no report.json", "time": "", "changed": None,
              "statuses": None, "pex": None, "spice": None}
    report_path = ROOT / folder / "report.json"
    if report_path.is_file():
        try:
            data = json.loads(report_path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise DatasheetError(f"{shown(report_path)}: unreadable ({error})") from None
        if not isinstance(data, dict) or not isinstance(data.get("checks"), dict) or "verdict" not in data:
            raise DatasheetError(f"{shown(report_path)}: no verdict or checks, not a sign-off report")
        record["verdict"] = f"SIGNOFF {data['verdict']}"
        record["time"] = stamp(report_path)

        # Keep the run's own word on each row; a run without the spec check judged none
        spec = data["checks"].get("spec")
        record["statuses"] = {}
        if isinstance(spec, dict):
            record["statuses"] = {item["name"]: str(item["status"])
                                  for item in check_items(report_path, "spec", spec)}
            record["spice"] = spice_cells(report_path, spec)

        # Keep the cells that the pex check extracted
        pex = data["checks"].get("pex")
        if isinstance(pex, dict):
            record["pex"] = {item["name"] for item in check_items(report_path, "pex", pex)
                             if item["status"] == "pass"}
        inputs = data.get("inputs", {})
        record["changed"] = sorted(name for name, digest in inputs.items()
                                   if not (ROOT / name).is_file()
                                   or hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != digest)
    elif (ROOT / values).is_file():
        record["time"] = stamp(values)
    return record


def extracted_by_report(run, library):
    """Return the cells that the run's report gives as extracted, or None where the report does not say.

    A kind-models report names only the cells simulated from SPICE, so the rest of the library was extracted.
    """
    if run["pex"] is None and run["spice"] is None:
        return None
    extracted = set(run["pex"] or ())
    if run["spice"] is not None:
        both = extracted & run["spice"]
        if both:
            raise DatasheetError(f"{shown(run['folder'])}/report.json: {', '.join(sorted(both))} both extracted "
                                 "and simulated from SPICE")
        extracted |= set(library) - run["spice"]
    return extracted


def netlist_cells(folder, bench, library):
    """Return the library cells that a bench's runs held, and those titled as extracted, from cells.spice."""
    sources = netlist_sources((ROOT / folder).glob(f"spec/{bench}/*/cells.spice"))
    held = {cell for cell in sources if cell in library}
    extracted = {cell for cell in held if sources[cell].startswith("extracted")}
    return held, extracted


def bench_extraction(run, bench, library):
    """Return the cells of one bench that the report gives as extracted, or None without the report's word."""
    extracted = extracted_by_report(run, library)
    held, titled = netlist_cells(run["folder"], bench, library)
    if extracted is None:
        return None
    contrary = titled - extracted
    if contrary:
        raise DatasheetError(f"{shown(run['folder'])}: bench {bench} simulated {', '.join(sorted(contrary))} "
                             "extracted, which the report does not give as extracted")
    return extracted & held if held else extracted


def source_text(row, netlist, extracted):
    """Return where a row's figure comes from, with extracted the cells from the report (None: not reported)."""
    bench = row["figure"].split(".")[0]
    if bench == "logic":
        return "logic in Icarus"
    if bench == "flow":
        return "routed logic, OpenROAD"
    if extracted is None:
        return f"{'model' if bench == 'model' else netlist}, extraction not in a sign-off report"
    cells = ", ".join(sorted(extracted))
    if bench == "model":
        return f"model, from block runs with {cells} extracted" if extracted else "model, from block runs on schematics"
    if netlist == "layout":
        return "extracted layout" if extracted else "layout, no extracted cell in the report"
    if netlist == "schematic" and extracted:
        return f"schematic, {cells} extracted"
    if netlist == "configured":
        return f"own script, {cells} extracted" if extracted else "own script"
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
    library = library_cells(path)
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
        bench = row["figure"].split(".")[0]
        source = source_text(row, found[0][3], bench_extraction(run, bench, library))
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
