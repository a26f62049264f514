#!/usr/bin/env python3
# Stock flow for cal_sar

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "cal_sar" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "cal_sar" / "final_timing.tcl"
PLATFORM = "sky130hd"
DESIGN = "cal_sar"
VARIANT = "base"
THREADS = 2

STAGES = [
    ("synth", 300),
    ("floorplan", 300),
    ("place", 300),
    ("cts", 300),
    ("route", 900),
    ("finish", 300),
]
CORNERS = ["slow", "fast"]
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.$")
WARNING = re.compile(r"^\s*(\[WARNING|Warning)")
ANNOTATION_COUNT = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")

# Warnings that a timing log may hold outside its check_setup block, each with
# the reason it is let through. The routed design's logs at both corners hold
# none, so the list is empty.
KNOWN_WARNINGS = ()


class FlowError(Exception):
    pass


def report(message):
    print(f"flow: {message}", flush=True)


def run_make(work, targets, log, timeout, extra_env=None):
    flow_home = Path(os.environ["FLOW_HOME"])
    command = [
        "make",
        "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={THREADS}",
        *targets,
    ]
    env = dict(os.environ, **(extra_env or {}))

    # Run from the work folder, because some steps drop files in the current one
    with open(log, "a") as output:
        output.write("$ " + " ".join(command) + "\n")
        output.flush()
        process = subprocess.Popen(command, cwd=work, env=env, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{' '.join(targets)} timed out after {timeout} s, see {log}")
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        for line in tail:
            print(f"  | {line}", flush=True)
        raise FlowError(f"{' '.join(targets)} failed with status {status}, see {log}")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def last_match(pattern, text, source):
    matches = list(re.finditer(pattern, text, re.MULTILINE))
    if not matches:
        raise FlowError(f"no line matching '{pattern}' in {source}")
    return matches[-1]


def route_violations(logs):
    log = logs / "5_2_route.log"
    text = read_text(log)
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError(f"detailed routing did not complete in {log}")
    match = last_match(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, log)
    report(f"{log.name}: {match.group(0).strip()}")
    return int(match.group(1))


def setup_warnings(text, source):
    """Return {warning: objects} of the check_setup block that final_timing.tcl marks in a timing log."""
    lines = text.splitlines()
    begin, end = marked_block(lines, "check_setup begins", r"^check_setup ends, clean [01]$", source)
    clean = lines[end].strip().endswith("1")

    # Read each warning's count and the objects listed under it
    warnings, counts, current = {}, {}, None
    for line in lines[begin + 1:end]:
        match = SETUP_WARNING.match(line.strip())
        if match:
            current = match.group(2)
            counts[current], warnings[current] = int(match.group(1)), []
        elif line.startswith("  ") and line.strip() and current is not None:
            warnings[current].append(line.strip())
        elif line.strip():
            raise FlowError(f"{source}: unread line in check_setup: '{line.strip()}'")
    for warning, objects in warnings.items():
        if len(objects) != counts[warning]:
            raise FlowError(f"{source}: check_setup counts {counts[warning]} {warning} and lists {len(objects)}")
    if clean != (not warnings):
        raise FlowError(f"{source}: check_setup returned {int(clean)} with {len(warnings)} warnings")
    return warnings


def marked_block(lines, begin, end, source):
    """Return the indices of the lines between a block's two marks, which must appear once each."""
    begins = [index for index, line in enumerate(lines) if line.strip() == begin]
    ends = [index for index, line in enumerate(lines) if re.match(end, line.strip())]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise FlowError(f"{source}: no single {begin.split()[0]} block between its two marks")
    return begins[0], ends[0]


def unannotated_drivers(text, source):
    """Return the drivers with a load that the annotation block of a timing log finds without parasitics."""
    lines = text.splitlines()
    begin, end = marked_block(lines, "annotation begins", r"^annotation ends$", source)

    # Read the two counts, the drivers under each and the outputs without a load
    found, counts, unloaded, current = {}, {}, set(), None
    for line in lines[begin + 1:end]:
        count = ANNOTATION_COUNT.match(line.strip())
        if count:
            current = count.group(2)
            if current in counts:
                raise FlowError(f"{source}: two counts of {current} drivers")
            counts[current], found[current] = int(count.group(1)), []
        elif line.startswith("no load "):
            unloaded.add(line[len("no load "):].strip())
            current = None
        elif re.match(r"^ \S", line) and current is not None:
            found[current].append([line.strip().replace("\\", "")])
        elif re.match(r"^  \S", line) and current == "partially unannotated" and found[current]:
            found[current][-1].append(line.strip().replace("\\", ""))
        else:
            raise FlowError(f"{source}: unread line in the annotation report: '{line.strip()}'")
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise FlowError(f"{source}: the annotation report holds no count of {kind} drivers")
        if len(found[kind]) != counts[kind]:
            raise FlowError(f"{source}: the annotation report counts {counts[kind]} {kind} drivers "
                            f"and lists {len(found[kind])}")

    # An output that drives no load carries no parasitics and costs no delay
    missing = [entry[0] for entry in found["unannotated"] if entry[0] not in unloaded]
    partial = [f"{entry[0]} (to {', '.join(entry[1:])})" for entry in found["partially unannotated"]]
    return missing, partial, len(found["unannotated"]) - len(missing)


def read_timing(text, corner, source):
    """Return the setup and hold slack of one corner's timing log, failing on any gap in the constraints."""

    # Check the session
    if not re.search(r"^Timing at the " + corner + r" corner$", text, re.MULTILINE):
        raise FlowError(f"{source} does not come from the {corner} corner")
    lines = text.splitlines()
    for line in lines:
        if re.match(r"^(\[ERROR|Error)", line):
            raise FlowError(f"{source}: {line.strip()}")

    # Fail on a warning outside check_setup, such as a SPEF net or pin that was not found
    begin, end = marked_block(lines, "check_setup begins", r"^check_setup ends, clean [01]$", source)
    warnings = [line.strip() for index, line in enumerate(lines)
                if WARNING.match(line) and not begin < index < end
                and not any(re.search(pattern, line) for pattern, _ in KNOWN_WARNINGS)]
    if warnings:
        shown = list(dict.fromkeys(warnings))
        raise FlowError(f"{source}: {len(warnings)} warnings, {'; '.join(shown[:3])}"
                        + ("; ..." if len(shown) > 3 else ""))

    # Unconstrained or unclocked endpoints leave a slack that looks met
    warnings = setup_warnings(text, source)
    if warnings:
        found = "; ".join(f"{len(objects)} {warning} ({', '.join(objects[:3])}{', ...' if len(objects) > 3 else ''})"
                          for warning, objects in warnings.items())
        raise FlowError(f"{source}: check_setup found {found}")
    report(f"{Path(source).name}: check_setup finds no unconstrained or unclocked endpoint")

    # Slack from wires without parasitics looks met
    missing, partial, unloaded = unannotated_drivers(text, source)
    found = []
    if missing:
        found.append(f"{len(missing)} unannotated drivers ({', '.join(missing[:3])}{', ...' if len(missing) > 3 else ''})")
    if partial:
        found.append(f"{len(partial)} partially unannotated drivers ({', '.join(partial[:3])})")
    if found:
        raise FlowError(f"{source}: parasitics not annotated, {'; '.join(found)}")
    report(f"{Path(source).name}: parasitics annotated on every driver with a load "
           f"({unloaded} outputs without a load left out)")

    slacks = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        match = last_match(r"^worst slack " + side + r" (\S+)\s*$", text, source)
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowError(f"{source}: cannot read '{match.group(0).strip()}'")
        if not abs(value) < 1e6:
            raise FlowError(f"{source}: no constrained {name} path ('{match.group(0).strip()}')")
        report(f"{Path(source).name}: {match.group(0).strip()}")
        slacks[name] = value
    return slacks


def corner_slacks(work, logs, corner, make_log):
    stem = f"timing_{corner}"
    log = logs / f"{stem}.log"
    run_make(work, ["run", f"RUN_SCRIPT={TIMING_SCRIPT}", f"RUN_LOG_NAME_STEM={stem}"],
             make_log, 300, {"TIMING_CORNER": corner})
    return read_timing(read_text(log), corner, log)


def design_summary(logs):
    text = read_text(logs / "6_report.log")
    total = last_match(r"^\s*Total\s+(\d+)\s+([\d.]+)\s*$", text, "6_report.log")
    physical = 0
    for kind in ("Fill cell", "Tap cell"):
        match = re.search(r"^\s*" + kind + r"\s+(\d+)\s+[\d.]+\s*$", text, re.MULTILINE)
        physical += int(match.group(1)) if match else 0
    area = last_match(r"^Design area .*$", text, "6_report.log")
    report(f"{int(total.group(1)) - physical} cells besides fill and taps, {area.group(0).strip()}")


def main():
    started = time.monotonic()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    make_log = work / "flow_make.log"

    # Start clean, because make does not track the design configuration
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    make_log.unlink(missing_ok=True)
    report(f"working in {work}, {THREADS} threads")

    # Run the stock flow up to the final report and GDS
    for target, timeout in STAGES:
        stage_start = time.monotonic()
        report(f"{target} ...")
        run_make(work, [target], make_log, timeout)
        report(f"{target} done in {time.monotonic() - stage_start:.0f} s")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    design_summary(logs)

    violations = route_violations(logs)

    # Time the routed design at each corner with the extracted parasitics
    slacks = {}
    for corner in CORNERS:
        report(f"timing at the {corner} corner ...")
        slacks[corner] = corner_slacks(work, logs, corner, make_log)
    setup = min(slacks[corner]["setup"] for corner in CORNERS)
    hold = min(slacks[corner]["hold"] for corner in CORNERS)

    report(f"finished in {time.monotonic() - started:.0f} s")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        report(f"FAILED: {error}")
        sys.exit(1)
