"""Datasheet plot runs"""

import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from datasheet_results import CONFIGS, RECEIVER, ROOT, DatasheetError, report, shown
import plots
from nahrix.code import code_at, done_time
from nahrix.eye import mid_eye_errors, sent_eye_opening
from nahrix.prbs import prbs7
from nahrix.wave import read_wrdata

SIMULATIONS = Path("build/datasheet")
TIMEOUT_S = 900
CALIBRATION_END = 2.5e-6
EXIT_LINE = "exit status "
RECORD = "rx.dat"
STIMULUS = "stimulus.txt"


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


class Eye(NamedTuple):
    traces: list
    threshold: float
    opening: float
    errors: int
    stimulus: object


class Calibration(NamedTuple):
    time: np.ndarray
    rx_out: np.ndarray
    vref: np.ndarray
    code: np.ndarray
    done: np.ndarray
    final: int
    done_at: float


# Simulations

def data_folder(simulation):
    """Return the run folder that signoff sim made for the corner, without a row's own parameters."""
    folder = ROOT / simulation.out / "spec" / simulation.bench / simulation.corner
    if simulation.ipp:
        folder = folder.with_name(f"{simulation.corner}_ipp_{simulation.ipp}")
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)} is missing; see {simulation.out}.log")
    return folder


def logged_status(log):
    """Return the exit status that a plot run's log ends with, or None."""
    lines = log.read_text(errors="replace").splitlines()
    if lines and lines[-1].startswith(EXIT_LINE):
        try:
            return int(lines[-1][len(EXIT_LINE):])
        except ValueError:
            return None
    return None


def simulate(simulation, reuse):
    command = ["signoff", "sim", str(CONFIGS["nahrix"]), simulation.bench, "--corner", simulation.corner,
               "--samples", "0", "-j", "1", "--out", str(simulation.out)]
    if simulation.ipp:
        command += ["--at", f"ipp={simulation.ipp}"]
    log = ROOT / f"{simulation.out}.log"

    # Reuse only a run whose log shows that signoff sim exited 0
    if reuse and log.is_file() and (ROOT / simulation.out / "spec").is_dir():
        status = logged_status(log)
        if status != 0:
            ended = "records no exit status" if status is None else f"ends with exit status {status}"
            raise DatasheetError(f"{simulation.name}: the log of the run to reuse {ended}; see {log}")
        report(f"{simulation.name} reused")
        return simulation
    report(f"{simulation.name} started")
    start = time.monotonic()
    (ROOT / SIMULATIONS).mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        log.write_text(" ".join(command) + f"\ntimed out after {TIMEOUT_S} s\n")
        raise DatasheetError(f"{simulation.name}: timed out after {TIMEOUT_S} s; see {log}") from None
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr + f"\n{EXIT_LINE}{result.returncode}\n")
    report(f"{simulation.name} finished in {time.monotonic() - start:.0f} s "
           f"(exit status {result.returncode})")
    if result.returncode != 0:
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


def read_record(path, columns=(), name=""):
    try:
        return read_wrdata(path, columns)
    except ValueError as error:
        raise DatasheetError(f"{name or path}: {error}") from None


def simulation_record(simulation, file, columns=()):
    path = data_folder(simulation) / file
    return read_record(path, columns, simulation.name), path


# Receiver records

def rate_stimuli(folder, bench):
    """Return the stimulus that every run of a receiver bench in a sign-off run printed; they must agree."""
    paths = sorted((ROOT / folder).glob(f"spec/{bench}/*/{STIMULUS}"))
    if not paths:
        raise DatasheetError(f"{shown(folder)}: no {STIMULUS} under spec/{bench}; run `make signoff` again")
    stimuli = {}
    for path in paths:
        try:
            stimuli[path] = RECEIVER.read_stimulus(path.parent)
        except ValueError as error:
            raise DatasheetError(f"{shown(path.parent)}: {error}") from None
    first = stimuli[paths[0]]
    for path, stimulus in stimuli.items():
        if stimulus != first:
            raise DatasheetError(f"{shown(path)} holds {stimulus}, {shown(paths[0])} {first}")
    return first


def read_eye(folder, name=""):
    """Fold and decode a receiver record by the UI, start and seed of the stimulus that its run printed."""
    folder = Path(folder)
    name = name or str(folder)
    try:
        stimulus = RECEIVER.read_stimulus(folder)
    except ValueError as error:
        raise DatasheetError(f"{name}: {error}") from None
    record = read_record(folder / RECORD, ["v(rx_out)", "v(xtop.xrx.vref)"], name)
    t, v, vref = record["time"], record["v(rx_out)"], record["v(xtop.xrx.vref)"]
    ui = stimulus.ui
    start = stimulus.t0 + RECEIVER.PREAMBLE * ui
    try:
        phase = plots.crossing_phase(t, v, vref, start, ui, RECEIVER.SCORED)
        traces = plots.eye_traces(t, v, start, ui, RECEIVER.SCORED, phase)

        # Align the sent bits as the receiver's post script does, then split the mid-eye levels by them
        sent = prbs7(RECEIVER.PREAMBLE + RECEIVER.SCORED, stimulus.seed)[RECEIVER.PREAMBLE:]
        eye = mid_eye_errors(t, v, vref, start, ui, sent, RECEIVER.MAX_LATENCY)
        opening = sent_eye_opening(t, v, start, ui, sent, eye.offset_ui, eye.latency_ui)
    except ValueError as error:
        raise DatasheetError(f"{name}: {error}") from None
    scored = (t >= start) & (t <= start + RECEIVER.SCORED * ui)
    return Eye(traces, float(vref[scored].mean()), opening, eye.errors, stimulus)


def read_calibration(path, vdd, name=""):
    """Return the calibration part of a receiver record, with the code read at done's rising edge."""
    name = name or str(path)
    record = read_record(path, ["v(rx_out)", "v(xtop.xrx.vref)", "v(done)"] + RECEIVER.BITS, name)
    keep = record["time"] <= CALIBRATION_END
    t = record["time"][keep]
    bits = [record[column][keep] for column in RECEIVER.BITS]
    done = record["v(done)"][keep]
    edge = done_time(t, done, vdd / 2)
    if edge is None:
        raise DatasheetError(f"{name}: done never rises before {CALIBRATION_END * 1e6:g} us, so the search "
                             "has no final code")
    try:
        final = code_at(t, bits, edge, vdd / 2)
    except ValueError as error:
        raise DatasheetError(f"{name}: {error}") from None
    return Calibration(t, record["v(rx_out)"][keep], record["v(xtop.xrx.vref)"][keep],
                       plots.code_numbers(bits, vdd / 2), done, final, edge)
