#!/usr/bin/env python3
"""Calibration logic bench"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_sar.sv"
VECTORS = ROOT / "tests" / "cases" / "sar_vectors.txt"
SEARCH_BENCH = ROOT / "tests" / "logic" / "cal_sar_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "cal_sar_reset_tb.sv"
TIMEOUT_S = 120
MISSES_SHOWN = 20
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL|VVP error)|: (error|sorry):", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def report(message):
    print(f"logic: {message}", flush=True)


def run(command, log, folder):
    """Run one tool, keep its output in log, and return the output."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran longer than {TIMEOUT_S} s") from None
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        reasons = [line.strip() for line in output.splitlines() if SIMULATOR_ERROR.search(line)]
        reason = f" ({reasons[0]})" if reasons else ""
        raise BenchError(f"{command[0]} exited with {result.returncode}{reason}, see {log}")
    return output


def figure(output, name, log):
    """Return the single `name = N` line of a testbench, refusing a missing or repeated one."""
    values = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in {log}, one expected")
    return int(values[0])


def check_output(output, log):
    for line in output.splitlines():
        if line.startswith("MISS"):
            continue
        if SIMULATOR_ERROR.search(line):
            raise BenchError(f"{log.name}: {line.strip()}")


def simulate(name, bench, folder, plusargs=()):
    """Compile one testbench against the RTL and run it."""
    program = folder / f"{name}.vvp"
    if program.exists():
        program.unlink()
    report(f"compiling {bench.relative_to(ROOT)}")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), str(bench), str(RTL)],
        folder / f"{name}.compile.log", folder)
    report(f"running {program.name}")
    log = folder / f"{name}.log"
    output = run(["vvp", "-n", str(program), *plusargs], log, folder)
    check_output(output, log)
    return output, log


def search_part(folder, vectors):
    if not vectors.is_file():
        raise BenchError(f"no vector file {vectors}")
    output, log = simulate("cal_sar_tb", SEARCH_BENCH, folder, [f"+vectors={vectors}"])
    count = figure(output, "vectors", log)
    if count == 0:
        raise BenchError(f"no vectors were run, see {log}")
    failures = figure(output, "failures", log)
    misses = [line for line in output.splitlines() if line.startswith("MISS")]
    for line in misses[:MISSES_SHOWN]:
        report(line)
    if len(misses) > MISSES_SHOWN:
        report(f"{len(misses) - MISSES_SHOWN} more misses in {log}")
    report(f"{count} vectors, {failures} failed runs and checks")
    return failures


def reset_part(folder):
    output, log = simulate("cal_sar_reset_tb", RESET_BENCH, folder)
    for line in output.splitlines():
        if line.startswith("reset:"):
            report(line)
    return figure(output, "reset_unknowns", log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vectors", type=Path,
                        default=Path(os.environ.get("LOGIC_VECTORS", VECTORS)),
                        help="vector file written by python3 -m nahrix.model vectors")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vectors = args.vectors if args.vectors.is_absolute() else Path.cwd() / args.vectors
    start = time.monotonic()
    status = 0

    # Search bench
    try:
        failures = search_part(folder, vectors)
        print(f"failures = {failures}", flush=True)
    except BenchError as error:
        print(f"logic: search bench did not run: {error}", file=sys.stderr, flush=True)
        status = 1

    # Reset test
    try:
        unknowns = reset_part(folder)
        print(f"reset_unknowns = {unknowns}", flush=True)
    except BenchError as error:
        print(f"logic: reset test did not run: {error}", file=sys.stderr, flush=True)
        status = 1

    report(f"finished in {time.monotonic() - start:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
