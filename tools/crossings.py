#!/usr/bin/env python3
"""Corner crossings runner"""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahrix.config import load_config, netlist_sources as config_sources  # noqa: E402
from nahrix.revision import revision, tracked_changes  # noqa: E402

CONFIG = Path("signoff/crossings.toml")
OUT = Path("build/crossings")
DOCUMENT = Path("doc/crossings.md")
BENCHES = ("ac", "stability", "startup", "dac", "dac_loops", "noise", "coupling", "calibration")
DEFAULT_JOBS = 3
TIMEOUT_S = 1800
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
ON_SCHEMATIC = " on the schematic"


class CrossingsError(RuntimeError):
    pass


def committed_revision(root):
    """Return the checked-out commit, refusing a tree whose tracked files differ from it."""
    changes = tracked_changes(root)
    if changes is None:
        raise CrossingsError(f"{root} is not a git work tree, so the page could not name the commit it ran on")
    if changes:
        raise CrossingsError(f"{len(changes)} tracked files differ from the checked-out commit "
                             f"({', '.join(changes[:5])}{', ...' if len(changes) > 5 else ''}); commit them "
                             f"first, so that the page names the tree that was simulated")
    return revision(root)


def describe(corner):
    resistors = corner.get("res", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {resistors} resistors and capacitors"


def netlist_sources(folder):
    """Return {cell: 'schematic' or how it was extracted} from the cells that signoff wrote for a run."""
    return config_sources((ROOT / folder).glob("spec/*/*/cells.spice"))


def netlist_text(sources):
    """Name the netlists of one run, such as 'rx_core extracted by Magic and the schematics of cal_dac and clk_buf'."""
    def names(cells):
        return cells[0] if len(cells) == 1 else f"{', '.join(cells[:-1])} and {cells[-1]}"

    if not sources:
        return "netlists that the run did not name"
    groups = {}
    for name, source in sorted(sources.items()):
        groups.setdefault(source, []).append(name)
    parts = [f"{names(cells)} {source}" for source, cells in groups.items() if source != "schematic"]
    if "schematic" in groups:
        cells = groups["schematic"]
        parts.append(f"the schematic{'s' * (len(cells) > 1)} of {names(cells)}")
    return " and ".join(parts)


def source_failure(outcome):
    """Return why the netlists that a run simulated cannot be named, or ''."""
    sources = outcome["sources"]
    if not sources:
        return "signoff wrote no cells.spice that names the run's netlists"
    schematic = any(source == "schematic" for source in sources.values())
    for row in outcome["rows"]:
        if row["status"].removesuffix(ON_SCHEMATIC) in ("met", "missed", "measured"):
            if row["status"].endswith(ON_SCHEMATIC) != schematic:
                return (f"row {row['name']} reads '{row['status']}', and the run's cells.spice holds "
                        f"{netlist_text(sources)}")
    return ""


def run(corner, bench):
    out = OUT / f"{corner}_{bench}"
    log = OUT / f"{corner}_{bench}.log"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    print(f"crossings: {corner} {bench} started", flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
        text, status = result.stdout + result.stderr, result.returncode
    except subprocess.TimeoutExpired as error:
        parts = [part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                 for part in (error.stdout, error.stderr)]
        text, status = "".join(parts) + f"\ntimed out after {TIMEOUT_S} s", None
    (ROOT / log).write_text(" ".join(command) + "\n" + text)
    outcome = read_run(corner, bench, text, status, out)
    outcome["log"] = log
    print(f"crossings: {corner} {bench} finished in {time.monotonic() - start:.0f} s, "
          f"{len(outcome['figures'])} figures, {len(outcome['rows'])} rows"
          + (f", failed ({outcome['failure']})" if outcome["failure"] else ""), flush=True)
    return outcome


def parse(corner, bench, text, status):
    figures, rows, failure = {}, [], ""
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)$")
    for line in text.splitlines():
        line = line.strip()
        if match := head.match(line):
            where = match.group(1).strip()
            for item in match.group(2).split(", "):
                name, equals, value = item.partition("=")
                if equals and re.fullmatch(r"\w+", name):
                    figures[f"{name} ({where})" if where else name] = value
                else:
                    failure = match.group(2)
                    break
        elif match := ROW.match(line):
            rows.append({"name": match.group(1), "status": match.group(2), "detail": match.group(3)})

    # Count a run with no figure as failed, whatever signoff's exit status says about the rows
    last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "no output")
    if status is None:
        failure = f"timed out after {TIMEOUT_S} s"
    elif not figures and not failure:
        failure = f"no figure printed (exit status {status}, last line: {last})"
    elif status not in (0, 1) and not failure:
        failure = f"exit status {status} (last line: {last})"
    return {"corner": corner, "bench": bench, "figures": figures, "rows": rows, "failure": failure}


def read_run(corner, bench, text, status, folder):
    """Return a run's figures, rows, netlists and failure from signoff's output and the run's folder."""
    outcome = parse(corner, bench, text, status)
    outcome["sources"] = netlist_sources(folder)
    if not outcome["failure"]:
        outcome["failure"] = source_failure(outcome)
    return outcome


def verdicts(outcome, specifications):
    """Return {figure: [verdict text]} for the rows that a run judged."""
    found = {}
    for row in outcome["rows"]:
        figure = specifications.get(row["name"], {}).get("figure", "")
        bench, _, name = figure.partition(".")
        where = re.search(rf" at {re.escape(outcome['corner'])}((?: \S+=\S+)*)$", row["detail"])
        if where and where.group(1).strip():
            name = f"{name} ({where.group(1).strip()})"
        key = name if bench == outcome["bench"] else ""
        limit = re.search(r"\((at (?:least|most) [^)]*)\)", row["detail"])
        text = (f"{row['name']}: {row['status'].removesuffix(ON_SCHEMATIC)}" + (f" ({limit.group(1)})" if limit else "")
                + f" on {netlist_text(outcome['sources'])}")
        found.setdefault(key, []).append(text)
    return found


def cell(text, length=400):
    text = re.sub(r"\s+", " ", text).replace("|", "\\|")
    return text if len(text) <= length else text[:length - 3] + "..."


def count_misses(outcomes):
    """Return the runs that failed and the row verdicts other than met."""
    failures = sum(1 for outcome in outcomes if outcome["failure"])
    missed = sum(1 for outcome in outcomes for row in outcome["rows"] if not row["status"].startswith("met"))
    return failures, missed


def write_document(corners, outcomes, specifications, jobs, failures, missed, made_on, path=ROOT / DOCUMENT):
    sources = {}
    for outcome in outcomes:
        for name, source in outcome.get("sources", {}).items():
            sources.setdefault(name, set()).add(source)
    lines = [
        "# Corner crossings",
        "",
        "This page is written by tools/crossings.py, and is replaced at each of its runs.",
        "",
        "The five corners of the specification pair slow transistors with high or low resistors and fast "
        "transistors with low resistors. Before the corners count as closed, the short benches of every block "
        "are run once at the four crossings below, which pair the other extremes. Each bench runs through "
        "`signoff sim` on signoff/crossings.toml, which adds these corners to the project's configuration "
        "and repeats no limit. The calibration bench runs one nominal sample, so that the comparator and the "
        "logic are covered, and rows that need mismatch samples are left out of every run.",
        "",
        "| crossing | process | supply (V) | temperature (C) | resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} |")
    lines += [
        "",
        f"The last run, on {made_on} and {time.strftime('%Y-%m-%d')}, made {len(outcomes)} bench runs, "
        f"{jobs} at a time. Of these, {failures} failed to run, "
        f"and {missed} row verdicts were other than met. The runs simulated these netlists:",
        "",
        "| cell | netlist |",
        "|---|---|",
    ]
    lines += [f"| {name} | {', '.join(sorted(found))} |" for name, found in sorted(sources.items())]
    lines += [
        "",
        "You can repeat the run from the project's root with `python3 tools/crossings.py`. "
        "Each run's folder is build/crossings/CROSSING_BENCH, with signoff's output beside it in "
        "build/crossings/CROSSING_BENCH.log. A bench that fails to run is listed as a failure.",
    ]

    for corner in corners:
        lines += ["", f"## {corner['name']}", "", f"Conditions: {describe(corner)}.", "",
                  "| bench | figure | value | row verdict |", "|---|---|---|---|"]
        for outcome in (item for item in outcomes if item["corner"] == corner["name"]):
            found = verdicts(outcome, specifications)
            if outcome["failure"]:
                lines.append(f"| {outcome['bench']} | none | none | failed to run: {cell(outcome['failure'])} |")
            for name, value in outcome["figures"].items():
                verdict = ", ".join(found.get(name, [])) or "no row"
                lines.append(f"| {outcome['bench']} | {name} | {value} | {cell(verdict)} |")
            for verdict in found.get("", []):
                lines.append(f"| {outcome['bench']} | none | none | {cell(verdict)} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Run the short benches at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help="runs at once (at most 3)")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them")
    arguments = parser.parse_args()
    jobs = max(1, min(arguments.jobs, DEFAULT_JOBS))
    benches = [name for name in arguments.benches.split(",") if name]

    # Refuse a tree with uncommitted changes, because the page names a commit
    try:
        made_on = committed_revision(ROOT)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    # Read the crossings and the rows they judge
    corners, specifications = load_config(ROOT, CONFIG)
    if not corners:
        print(f"crossings: {CONFIG} defines no corner", file=sys.stderr)
        return 2
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    print(f"crossings: {len(corners)} crossings, {len(benches)} benches, {jobs} at a time", flush=True)

    # Run the longest bench first so that the pool drains evenly
    order = sorted(benches, key=lambda name: name != "calibration")
    tasks = [(corner["name"], bench) for bench in order for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: run(*task), tasks))
    position = {(corner["name"], bench): index for index, (corner, bench) in
                enumerate((corner, bench) for corner in corners for bench in benches)}
    results.sort(key=lambda outcome: position[(outcome["corner"], outcome["bench"])])

    # Check the tree again, since the runs take a while
    try:
        if committed_revision(ROOT) != made_on:
            raise CrossingsError(f"the tree moved from {made_on} to {revision(ROOT)} during the runs")
    except CrossingsError as error:
        print(f"crossings: {error}; {DOCUMENT} not written", file=sys.stderr)
        return 2

    failures, missed = count_misses(results)
    write_document(corners, results, specifications, jobs, failures, missed, made_on)
    print(f"crossings: {DOCUMENT} written, {failures} benches failed to run, {missed} rows not met", flush=True)
    return 1 if failures or missed else 0


if __name__ == "__main__":
    sys.exit(main())
