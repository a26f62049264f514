#!/usr/bin/env python3
"""Calibration yield from the model"""

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nahrix import model  # noqa: E402
from nahrix.revision import revision  # noqa: E402

CONFIG = "signoff/nahrix.toml"
CORNERS = ("ss_cold", "ss_cold_low_r", "ss_hot")
SAMPLES = 40
LIMIT_UA = 1.5
REQUIRED_YIELD = 39 / 40
SEED = 20261225
BER_TARGET = 1e-12


class YieldError(RuntimeError):
    pass


# Block runs

def revision_file(folder):
    # Keep the record beside the runs, because signoff refuses an --out folder holding files it did not write
    return folder.parent / f"{folder.name}.revision"


def run_model_bench(corner, folder, jobs):
    """Run the model bench on every mismatch sample of one corner and record the tree it ran on."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", str(SAMPLES),
               "-j", str(jobs), "--out", str(folder)]
    made_on = revision(ROOT)
    revision_file(folder).unlink(missing_ok=True)
    print(f"yield: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise YieldError(f"model bench at {corner} failed, see {folder.parent / (corner + '.log')}")
    revision_file(folder).write_text(made_on + "\n")


def runs_revision(folder):
    """Return the revision recorded beside a corner's runs when they were made."""
    path = revision_file(folder)
    if not path.is_file():
        raise YieldError(f"{path} is missing, so the commit of the runs in {folder} is unknown; "
                         f"run the model bench again without --reuse")
    text = path.read_text().strip()
    if not re.fullmatch(r"commit [0-9a-f]{7,40}( plus uncommitted changes)?|a tree outside git", text):
        raise YieldError(f"{path}: cannot read {text!r} as a revision")
    return text


def describe_runs(made_on):
    """Name the block runs and the revision of each corner's, once when they share it."""
    revisions = set(made_on.values())
    if len(revisions) == 1:
        return f"model bench, {SAMPLES} samples at {', '.join(made_on)}, {revisions.pop()}"
    each = [f"{corner} on {text}" for corner, text in made_on.items()]
    return f"model bench, {SAMPLES} samples a corner, {', '.join(each[:-1])} and {each[-1]}"


def read_records(folder, corner):
    runs = sorted((folder / "spec" / "model").glob(f"{corner}_sample_*"))
    if len(runs) != SAMPLES:
        raise YieldError(f"{folder}: {len(runs)} sample runs at {corner}, {SAMPLES} expected")
    return [model.read_record(run / "model_record.json") for run in runs]


# Parameter distributions
# Every sink copies one reference current, so the bit weights of a sample scale together.
# The DAC is therefore fitted as its LSB and each weight's ratio to its share of it, and the
# threshold at the reset code as the front end's own threshold plus the DAC's current at 32.

def bit_weights(p):
    return [p.dac_ua[1 << bit] - p.dac_ua[0] for bit in range(model.BITS)]


def fit(records):
    """Mean and sigma of each block figure over the mismatch runs."""
    def stats(values):
        values = np.array(values, dtype=float)
        return float(values.mean()), float(values.std(ddof=1))

    ratios = np.array([[weight / (2 ** bit * model.dac_lsb_ua(p))
                        for bit, weight in enumerate(bit_weights(p))] for p in records])
    return {
        "lsb_ua": stats([model.dac_lsb_ua(p) for p in records]),
        "front_threshold_ua": stats([model.front_end_offset_ua(p) for p in records]),
        "offset_mv": stats([p.offset_mv for p in records]),
        "gain_kohm": stats([p.gain_kohm for p in records]),
        "noise_na": stats([p.noise_na for p in records]),
        "comparator_noise_uv": stats([p.comparator_noise_uv for p in records]),
        "zero_lsb": stats([p.dac_ua[0] / model.dac_lsb_ua(p) for p in records]),
        "half_lsb": stats([p.half_ua / model.dac_lsb_ua(p) for p in records]),
        "bit_ratio": [stats(ratios[:, bit]) for bit in range(model.BITS)],
    }


def draw(distribution, rng):
    """One parameter set, its DAC rebuilt from a drawn LSB and drawn bit ratios."""
    def normal(key):
        mean, sigma = distribution[key]
        return rng.normal(mean, sigma)

    lsb = normal("lsb_ua")
    weights = [2 ** bit * lsb * rng.normal(mean, sigma)
               for bit, (mean, sigma) in enumerate(distribution["bit_ratio"])]
    zero = lsb * normal("zero_lsb")
    dac = [zero + sum(weights[bit] for bit in range(model.BITS) if code >> bit & 1)
           for code in range(model.CODES)]
    return model.Parameters(dac_ua=dac, half_ua=lsb * normal("half_lsb"),
                            threshold_reset_ua=normal("front_threshold_ua") + dac[model.RESET_CODE],
                            offset_mv=normal("offset_mv"), gain_kohm=max(normal("gain_kohm"), 1.0),
                            noise_na=max(normal("noise_na"), 0.0),
                            comparator_noise_uv=max(normal("comparator_noise_uv"), 0.0))


def calibrate(p, rng):
    """Model search with the comparator's noise drawn at each decision."""
    sigma = model.decision_noise_ua(p)
    noisy = lambda code: model.decide(p, code, p.mean_ua, rng.normal(0.0, sigma))
    code, _ = model.search(p, decide_function=noisy)
    return code, model.residual_ua(p, code)


# Statistics

def summarize(residuals, log_ber_20, log_ber_10):
    """Yield, residual spread and error rates of one corner's draws."""
    try:
        residuals = np.asarray(residuals, dtype=float)
        rates = {"ber_20u": np.asarray(log_ber_20, dtype=float), "ber_10u": np.asarray(log_ber_10, dtype=float)}
    except (TypeError, ValueError) as error:
        raise YieldError(f"a residual or an error rate is not a number ({error})") from None
    if residuals.ndim != 1 or len(residuals) < 2:
        raise YieldError(f"{residuals.size} residuals, at least 2 needed")
    if any(values.shape != residuals.shape for values in rates.values()):
        raise YieldError("the error rates and the residuals differ in count")
    if not all(np.all(np.isfinite(values)) for values in (residuals, *rates.values())):
        raise YieldError("a residual or an error rate is not a finite number")

    figures = {"threshold_yield": float(np.mean(np.abs(residuals) <= LIMIT_UA)),
               "residual_mean_ua": float(residuals.mean()),
               "residual_sigma_ua": float(residuals.std(ddof=1)),
               "residual_worst_ua": float(residuals[np.argmax(np.abs(residuals))])}
    for name, values in rates.items():
        figures[name] = {"median": 10 ** float(np.median(values)), "worst": 10 ** float(values.max()),
                         "log10_median": float(np.median(values)), "log10_worst": float(values.max()),
                         "below_target": float(np.mean(values <= math.log10(BER_TARGET)))}
    return figures


def corner_figures(distribution, count, rng):
    residuals, log_ber_20, log_ber_10 = [], [], []
    for _ in range(count):
        p = draw(distribution, rng)
        code, residual = calibrate(p, rng)
        residuals.append(residual)
        log_ber_20.append(model.log10_bit_error_rate(residual, p.noise_na, 20.0))
        log_ber_10.append(model.log10_bit_error_rate(residual, p.noise_na, 10.0))
    return summarize(residuals, log_ber_20, log_ber_10)


# Report

def write_report(path, summary, distributions):
    lines = ["<!-- Written by `make yield` (tools/yield.py); do not edit. -->",
             "",
             "# Calibration yield",
             "",
             f"These figures come from the model, not from transistors. `make yield N={summary['n']}` "
             f"ran the model bench on {SAMPLES} mismatch samples at each slow corner, fitted a normal "
             "distribution to each block figure, drew "
             f"{summary['n']} parameter sets a corner with seed {summary['seed']}, and ran the model's "
             "calibration on each set at the mean photocurrent of 15 uA. The comparator's noise is drawn "
             "at each decision. Every sink copies one reference, so a drawn DAC is built from a drawn "
             "LSB and a drawn ratio of each bit weight to its share of that LSB, and the threshold "
             "at the reset code from the front end's own threshold plus the drawn DAC's current at "
             "code 32. A drawn DAC keeps the spread of the bit weights but not the measured "
             "transfer's small departures from superposition. The fitted figures are drawn "
             "independently of each other.",
             "",
             f"Block runs: {summary['source']}.",
             "",
             "| corner | threshold yield within 1.5 uA | residual mean | residual sigma | worst residual "
             "| median BER at 20 uA pp | worst BER at 20 uA pp | median BER at 10 uA pp | worst BER at 10 uA pp |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, figures in summary["corners"].items():
        lines.append(
            f"| {corner} | {figures['threshold_yield']:.4f} | {figures['residual_mean_ua']:.3f} uA "
            f"| {figures['residual_sigma_ua']:.3f} uA | {figures['residual_worst_ua']:.3f} uA "
            f"| 1e{figures['ber_20u']['log10_median']:.0f} | 1e{figures['ber_20u']['log10_worst']:.0f} "
            f"| 1e{figures['ber_10u']['log10_median']:.0f} | 1e{figures['ber_10u']['log10_worst']:.0f} |")
    lines += ["",
              "The error rates are those of the receiver's own noise (from .noise at the calibrated code) "
              "about the residual threshold, written as powers of ten because they lie far below what "
              "a double can hold.",
              ""]
    misses = [corner for corner, figures in summary["corners"].items()
              if figures["threshold_yield"] < REQUIRED_YIELD]
    if misses:
        lines.append(f"Missed: the threshold yield lies below 39 of 40 at {', '.join(misses)}.")
    else:
        lines.append("The threshold yield is at least 39 of 40 at every slow corner.")
    lines += ["", "## Fitted distributions", "",
              "| corner | figure | mean | sigma |", "|---|---|---|---|"]
    for corner, distribution in distributions.items():
        for key, value in distribution.items():
            if key == "bit_ratio":
                for bit, (mean, sigma) in enumerate(value):
                    lines.append(f"| {corner} | bit {bit} weight over its share of the LSB | {mean:.4f} | {sigma:.4f} |")
            else:
                lines.append(f"| {corner} | {key} | {value[0]:.4f} | {value[1]:.4f} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="calibration yield from the model")
    parser.add_argument("-n", type=int, default=2000, help="parameter sets a corner")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--reuse", action="store_true", help="read the block runs already in the work folder")
    parser.add_argument("--work", default=str(ROOT / "build" / "yield"), help="folder of the block runs")
    parser.add_argument("--report", default=str(ROOT / "doc" / "yield.md"))
    parser.add_argument("--summary", default=str(ROOT / "build" / "yield" / "summary.json"))
    args = parser.parse_args()
    if args.n < 2:
        raise YieldError("N must be at least 2")

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    rng = np.random.default_rng(args.seed)
    summary = {"command": f"make yield N={args.n}", "n": args.n, "seed": args.seed, "corners": {},
               "date": datetime.date.today().isoformat()}
    distributions, made_on = {}, {}

    for corner in CORNERS:
        folder = work / f"runs_{corner}"
        if not args.reuse:
            run_model_bench(corner, folder, args.jobs)
        made_on[corner] = runs_revision(folder)
        print(f"yield: {corner} runs made on {made_on[corner]}", flush=True)
        records = read_records(folder, corner)
        distributions[corner] = fit(records)
        summary["corners"][corner] = corner_figures(distributions[corner], args.n, rng)
        figures = summary["corners"][corner]
        print(f"yield: {corner} threshold yield {figures['threshold_yield']:.4f}, residual sigma "
              f"{figures['residual_sigma_ua']:.3f} uA, worst BER at 10 uA pp "
              f"1e{figures['ber_10u']['log10_worst']:.0f}", flush=True)

    summary["source"] = describe_runs(made_on)
    Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
    Path(args.summary).write_text(json.dumps(summary, indent=1) + "\n")
    write_report(args.report, summary, distributions)
    print(f"yield: wrote {args.report} and {args.summary}")


if __name__ == "__main__":
    try:
        main()
    except (YieldError, ValueError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
