#!/usr/bin/env python3
"""Calibration model bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahrix import model  # noqa: E402
from nahrix.batch import signoff_variable  # noqa: E402
from nahrix.wave import read_wrdata  # noqa: E402

BLOCK_FIGURES = ("half_ua", "threshold_reset_ua", "gain_kohm", "offset_mv", "comparator_noise_uv")
CALIBRATION_FIGURES = ("done_ns", "cal_code")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
SPICEINIT = ("set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def write_deck(folder, name, title, header, netlist, includes, parameters=""):
    lines = [title, f".include {header}", f".include {netlist}"]
    if parameters:
        lines.append(f".param {parameters}")
    lines += [f".include {path}" for path in includes]
    lines.append(".end")
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(folder, deck, finished):
    """Run one deck in the bench's folder and return its output, failing on any error line."""
    log = deck.with_suffix(".log")
    errors_log = deck.with_suffix(".err")
    started = time.monotonic()
    with open(log, "w") as output, open(errors_log, "w") as errors:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=errors, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name}: no result within {TIMEOUT_S} s") from None
    text = log.read_text(errors="replace")
    print(f"model: {deck.name} ran in {time.monotonic() - started:.1f} s", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    lines = text.splitlines() + errors_log.read_text(errors="replace").splitlines()
    failures = [line for line in lines if "error" in line.lower()
                or line.lower().startswith(("model blocks:", "model calibration:"))]
    if failures:
        raise BenchError(f"{deck.name}: {failures[0].strip()}")
    if finished not in text:
        raise BenchError(f"{deck.name}: the run stopped before '{finished}'")
    return text


def read_figures(text, names, source):
    """Return the named figures of a log; each must be printed exactly once as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{source}: {match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return found


def read_transfer(path):
    try:
        data = read_wrdata(path, columns=("dac_ua",), minimum_rows=model.CODES)
    except ValueError as error:
        raise BenchError(str(error)) from None
    codes = list(data["time"])
    if len(codes) != model.CODES or any(abs(code - index) > 1e-6 for index, code in enumerate(codes)):
        raise BenchError(f"{path}: codes are not 0 to {model.CODES - 1}")
    return list(data["dac_ua"])


def code_error(model_code, cal_code):
    """Return the distance in LSB between the model's code and the code read from the transistors."""
    if not (isinstance(cal_code, (int, float)) and math.isfinite(cal_code)
            and abs(cal_code - round(cal_code)) < 1e-6 and 0 <= round(cal_code) < model.CODES):
        raise BenchError(f"cal_code {cal_code!r} is not a code from 0 to {model.CODES - 1}")
    if not (isinstance(model_code, int) and 0 <= model_code < model.CODES):
        raise BenchError(f"model code {model_code!r} is not a code from 0 to {model.CODES - 1}")
    return abs(model_code - int(round(cal_code)))


def main():
    started = time.monotonic()
    header = signoff_variable("SIGNOFF_HEADER", BenchError)
    netlist = signoff_variable("SIGNOFF_NETLIST", BenchError)
    folder = Path(signoff_variable("SIGNOFF_DIR", BenchError))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"model: corner {corner}, sample seed {seed or 'none (nominal)'}", flush=True)

    # Prepare the run folder
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    sar = (ROOT / "benches" / "sar.inc").read_text().replace("$ROOT", str(ROOT))
    (folder / "sar.inc").write_text(sar)
    for stale in ("model_dac.dat", "model_record.json"):
        (folder / stale).unlink(missing_ok=True)

    # Measure the block figures
    site = [ROOT / "ip" / "rx_top.sp", ROOT / "benches" / "loads.inc", ROOT / "benches" / "model_site.inc"]
    blocks = write_deck(folder, "model_blocks.sp", "calibration model: block runs", header, netlist,
                        site + [ROOT / "benches" / "model_blocks.inc"],
                        f"model_code={model.RESET_CODE} model_half=0")
    figures = read_figures(run_ngspice(folder, blocks, "model blocks finished"), BLOCK_FIGURES,
                           blocks.name)
    transfer = read_transfer(folder / "model_dac.dat")

    # Calibrate the same sample on transistors
    calibration = write_deck(folder, "model_calibration.sp", "calibration model: transistor calibration",
                             header, netlist,
                             [ROOT / "ip" / "rx_top.sp", folder / "sar.inc", ROOT / "benches" / "loads.inc",
                              ROOT / "benches" / "model_calibration.inc"])
    transistors = read_figures(run_ngspice(folder, calibration, "model calibration finished"),
                               CALIBRATION_FIGURES, calibration.name)

    # Predict the code
    try:
        parameters = model.Parameters(dac_ua=transfer, noise_na=0.0,
                                      source={"corner": corner, "seed": seed}, **figures)
    except ValueError as error:
        raise BenchError(f"block figures: {error}") from None
    code, _ = model.search(parameters)

    # Measure the receiver noise at the predicted code with the half step on
    noise = write_deck(folder, "model_noise.sp", "calibration model: receiver noise", header, netlist,
                       site + [ROOT / "benches" / "noise_control.inc"], f"model_code={code} model_half=1")
    parameters.noise_na = read_figures(run_ngspice(folder, noise, "in_rms_na = "),
                                       ("in_rms_na",), noise.name)["in_rms_na"]

    # Compare with the transistors
    model.write_record(parameters, folder / "model_record.json")
    prediction = model.predict(parameters)
    error = code_error(prediction["code"], transistors["cal_code"])

    print(f"model: code {prediction['code']} against {int(transistors['cal_code'])} on transistors, "
          f"closest decision {prediction['margin_ua']:.3f} uA from its threshold", flush=True)
    print(f"code_error_lsb = {error}")
    print(f"model_code = {prediction['code']}")
    print(f"cal_code = {int(transistors['cal_code'])}")
    print(f"done_ns = {transistors['done_ns']:.6g}")
    print(f"pre_err_ua = {prediction['pre_error_ua']:.6g}")
    print(f"residual_ua = {prediction['residual_ua']:.6g}")
    print(f"residual_worst_lsb = {model.residual_worst_lsb(parameters):.6g}")
    print(f"offset_ua = {prediction['offset_ua']:.6g}")
    print(f"fe_offset_ua = {model.front_end_offset_ua(parameters):.6g}")
    print(f"margin_ua = {prediction['margin_ua']:.6g}")
    print(f"lsb_ua = {prediction['lsb_ua']:.6g}")
    print(f"half_lsb = {parameters.half_ua / prediction['lsb_ua']:.6g}")
    print(f"dnl_lsb = {prediction['dnl_worst_lsb']:.6g}")
    print(f"gain_kohm = {parameters.gain_kohm:.6g}")
    print(f"noise_na = {parameters.noise_na:.6g}")
    print(f"ber_20u = {prediction['ber_20u']:.6g}")
    print(f"ber_10u = {prediction['ber_10u']:.6g}")
    print(f"log10_ber_20u = {prediction['log10_ber_20u']:.6g}")
    print(f"log10_ber_10u = {prediction['log10_ber_10u']:.6g}")
    print(f"model: finished in {time.monotonic() - started:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
