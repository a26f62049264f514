"""Calibration model"""

import argparse
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

BITS = 6
CODES = 1 << BITS
RESET_CODE = 1 << (BITS - 1)
MEAN_UA = 15.0
SPAN_UA = (5.0, 25.0)
BOLTZMANN = 1.380649e-23


@dataclass
class Parameters:
    """Block figures of one sample, as the model bench measures them.

    dac_ua is the DAC's sink current at each code with the half step off, and half_ua
    the half step's own current. threshold_reset_ua is the photocurrent at which rx_out
    meets vref with the reset code. offset_mv is the comparator's input offset (rx_out
    less vref at its decision), gain_kohm the chain's DC gain from rx_in to rx_out at
    the threshold, noise_na the receiver's input-referred rms noise and
    comparator_noise_uv the estimate of the comparator's rms noise at its inputs.
    """

    dac_ua: list
    half_ua: float
    threshold_reset_ua: float
    offset_mv: float
    gain_kohm: float
    noise_na: float
    comparator_noise_uv: float
    mean_ua: float = MEAN_UA
    source: dict = field(default_factory=dict)

    def __post_init__(self):
        self.dac_ua = [float(value) for value in self.dac_ua]
        if len(self.dac_ua) != CODES:
            raise ValueError(f"dac_ua has {len(self.dac_ua)} codes, {CODES} expected")
        numbers = self.dac_ua + [self.half_ua, self.threshold_reset_ua, self.offset_mv,
                                 self.gain_kohm, self.noise_na, self.comparator_noise_uv,
                                 self.mean_ua]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise ValueError("a block figure is missing or not a finite number")
        if self.gain_kohm <= 0:
            raise ValueError(f"chain gain {self.gain_kohm} kohm is not positive")
        if self.noise_na < 0 or self.comparator_noise_uv < 0:
            raise ValueError("a noise figure is negative")
        if self.dac_ua[-1] <= self.dac_ua[0]:
            raise ValueError("the DAC transfer does not rise from code 0 to code 63")


# Thresholds

def threshold_ua(p, code, half):
    """Photocurrent at which rx_out meets vref with a given code and half step."""
    return p.threshold_reset_ua + p.dac_ua[code] - p.dac_ua[RESET_CODE] + (p.half_ua if half else 0.0)


def pre_error_ua(p):
    return p.threshold_reset_ua - p.mean_ua


def front_end_offset_ua(p):
    """Front end's own threshold with the DAC's current at the reset code taken out."""
    return p.threshold_reset_ua - p.dac_ua[RESET_CODE]


def offset_ua(p):
    """Comparator offset referred to rx_in through the chain's DC gain (mV over kohm is uA)."""
    return p.offset_mv / p.gain_kohm


def decision_noise_ua(p):
    return p.comparator_noise_uv * 1e-3 / p.gain_kohm


# Search

def margin_ua(p, code, light_ua):
    """Light above the comparator's threshold at a trial code, with the half step off."""
    return light_ua - threshold_ua(p, code, half=False) - offset_ua(p)


def decide(p, code, light_ua, noise_ua=0.0):
    """Comparator decision: 1 while the filtered rx_out stays above vref."""
    return int(margin_ua(p, code, light_ua) + noise_ua > 0)


def search(p, light_ua=None, decide_function=None):
    """Copy of the calibration logic's search: code and the margin of each decision.

    The reset code is 100000. Each bit, MSB first, takes the decision on the code under
    trial, and the next lower bit is set for its own trial. done switches the half step
    on only after the last bit, so no decision sees it.
    """
    light = p.mean_ua if light_ua is None else light_ua
    decide_function = decide_function or (lambda code: decide(p, code, light))
    code = RESET_CODE
    margins = []
    for bit in range(BITS - 1, -1, -1):
        margins.append(margin_ua(p, code, light))
        keep = decide_function(code)
        code = (code & ~(1 << bit)) | (keep << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
    return code, margins


def residual_ua(p, code, light_ua=None):
    """Threshold error after calibration, with the half step on."""
    light = p.mean_ua if light_ua is None else light_ua
    return threshold_ua(p, code, half=True) - light


# Error rate

def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def log10_q(x):
    """log10 of the Gaussian tail, with the asymptotic form where erfc underflows."""
    if x < 30:
        return math.log10(max(q_function(x), 1e-300))
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi))) / math.log(10)


def bit_error_rate(residual, noise_na, swing_ua):
    """Error rate of NRZ data of swing_ua peak to peak sliced at the mean plus the residual."""
    sigma = noise_na * 1e-3
    if sigma <= 0:
        return 0.0 if abs(residual) < swing_ua / 2 else 0.5
    ones = q_function((swing_ua / 2 - residual) / sigma)
    zeros = q_function((swing_ua / 2 + residual) / sigma)
    return 0.5 * (ones + zeros)


def log10_bit_error_rate(residual, noise_na, swing_ua):
    sigma = max(noise_na * 1e-3, 1e-12)
    ones = log10_q((swing_ua / 2 - residual) / sigma)
    zeros = log10_q((swing_ua / 2 + residual) / sigma)
    high = max(ones, zeros)
    return high + math.log10(0.5 * (1 + 10 ** (min(ones, zeros) - high)))


# DAC linearity

def linearity(current):
    """Return the mean step and the DNL of each step in LSB of a transfer sampled at every code."""
    current = np.asarray(current, dtype=float)
    if len(current) < 3:
        raise ValueError(f"{len(current)} codes, at least 3 needed")
    lsb = (current[-1] - current[0]) / (len(current) - 1)
    if lsb == 0:
        raise ValueError("the transfer has no span")
    return float(lsb), np.diff(current) / lsb - 1


def dac_lsb_ua(p):
    return linearity(p.dac_ua)[0]


def dac_dnl_lsb(p):
    return linearity(p.dac_ua)[1]


def residual_worst_lsb(p, points=2001):
    """Largest residual over the mean photocurrents of the specification's span, in LSB."""
    worst = 0.0
    for light in np.linspace(SPAN_UA[0], SPAN_UA[1], points):
        code, _ = search(p, light)
        worst = max(worst, abs(residual_ua(p, code, light)))
    return worst / dac_lsb_ua(p)


# Prediction

def predict(p):
    """Final code, residual and error rates of one sample."""
    code, margins = search(p)
    residual = residual_ua(p, code)
    return {
        "code": code,
        "pre_error_ua": pre_error_ua(p),
        "residual_ua": residual,
        "offset_ua": offset_ua(p),
        "decision_noise_ua": decision_noise_ua(p),
        "margin_ua": min(abs(margin) for margin in margins),
        "lsb_ua": dac_lsb_ua(p),
        "dnl_worst_lsb": float(np.max(np.abs(dac_dnl_lsb(p)))),
        "ber_20u": bit_error_rate(residual, p.noise_na, 20.0),
        "ber_10u": bit_error_rate(residual, p.noise_na, 10.0),
        "log10_ber_20u": log10_bit_error_rate(residual, p.noise_na, 20.0),
        "log10_ber_10u": log10_bit_error_rate(residual, p.noise_na, 10.0),
    }


# Records

RECORD_KEYS = ("dac_ua", "half_ua", "threshold_reset_ua", "offset_mv", "gain_kohm", "noise_na",
               "comparator_noise_uv", "mean_ua")


def read_record(path):
    """Read one sample's block figures, refusing a record that is cut or garbled."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such record") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a block record ({error})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a block record")
    missing = [key for key in RECORD_KEYS if key not in data]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    try:
        return Parameters(**{key: data[key] for key in RECORD_KEYS}, source=data.get("source", {}))
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None


def write_record(p, path):
    Path(path).write_text(json.dumps(asdict(p), indent=1) + "\n")


# Logic vectors

def vector_line(name, p, light_ua):
    """One testbench vector: light and DAC relative to the front end's own threshold at code 0."""
    code, _ = search(p, light_ua)
    base = threshold_ua(p, 0, half=False)
    dac = [p.dac_ua[c] - p.dac_ua[0] for c in range(CODES)]
    residual = residual_ua(p, code, light_ua)
    fields = [name, f"{light_ua - base:.6f}", f"{offset_ua(p):.6f}", f"{p.half_ua:.6f}"]
    fields += [f"{value:.6f}" for value in dac]
    fields += [str(code), f"{residual:.6f}"]
    return " ".join(fields)


def nominal_parameters(step=0.48, fixed_units=4, threshold_offset=0.0, offset_mv=0.0):
    dac = [step * (fixed_units + c) for c in range(CODES)]
    threshold = MEAN_UA + threshold_offset
    return Parameters(dac_ua=dac, half_ua=step / 2, threshold_reset_ua=threshold,
                      offset_mv=offset_mv, gain_kohm=90.0, noise_na=90.0,
                      comparator_noise_uv=170.0)


def vector_cases(seed=2027, count=200):
    """Parameter sets for the logic bench: corners of the search, then seeded draws."""
    rng = np.random.default_rng(seed)
    cases = []

    # Light at each end and at the balance of single codes
    p = nominal_parameters()
    for light in (0.0, 1.0, 5.0, 14.99, 15.0, 15.01, 25.0, 29.0, 40.0):
        cases.append((f"nominal_{light:g}u", p, light))
    for code in (0, 1, 31, 32, 33, 62, 63):
        edge = threshold_ua(p, code, half=False)
        cases.append((f"edge_{code}_above", p, edge + 0.01))
        cases.append((f"edge_{code}_below", p, edge - 0.01))

    # Large carry error and a non-monotonic step at the MSB
    for error in (-0.6, 0.6):
        dac = [value + (error if c >= 32 else 0.0) for c, value in enumerate(p.dac_ua)]
        q = Parameters(dac_ua=dac, half_ua=p.half_ua, threshold_reset_ua=p.threshold_reset_ua,
                       offset_mv=0.0, gain_kohm=90.0, noise_na=90.0, comparator_noise_uv=170.0)
        for light in (14.8, 15.0, 15.2, 15.5):
            cases.append((f"carry_{error:+g}_{light:g}u", q, light))

    # Seeded draws of offset, step and bit weights
    for index in range(count):
        step = rng.uniform(0.40, 0.62)
        weights = [2 ** bit * step * (1 + rng.normal(0, 0.02)) for bit in range(BITS)]
        fixed = 4 * step
        dac = [fixed + sum(weights[bit] for bit in range(BITS) if c >> bit & 1) for c in range(CODES)]
        q = Parameters(dac_ua=dac, half_ua=step / 2 * (1 + rng.normal(0, 0.03)),
                       threshold_reset_ua=MEAN_UA + rng.normal(0, 2.5),
                       offset_mv=rng.normal(0, 5.0), gain_kohm=rng.uniform(60, 120),
                       noise_na=90.0, comparator_noise_uv=170.0)
        cases.append((f"draw_{index:03d}", q, rng.uniform(*SPAN_UA)))
    return cases


def write_vectors(path, seed=2027, count=200):
    lines = ["# Calibration logic vectors, written by `python3 -m nahrix.model vectors`; do not edit.",
             "# name light_ua offset_ua half_ua dac_ua[0..63] code residual_ua",
             "# light and dac are relative to the front end's threshold at code 0 with the half step off."]
    lines += [vector_line(name, p, light) for name, p, light in vector_cases(seed, count)]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines) - 3


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration model")
    commands = parser.add_subparsers(dest="command", required=True)
    vectors = commands.add_parser("vectors", help="write the logic bench's vectors")
    vectors.add_argument("--out", required=True)
    vectors.add_argument("--seed", type=int, default=2027)
    vectors.add_argument("--count", type=int, default=200)
    predict_command = commands.add_parser("predict", help="predict one sample from its record")
    predict_command.add_argument("record")
    args = parser.parse_args(argv)

    if args.command == "vectors":
        count = write_vectors(args.out, args.seed, args.count)
        print(f"model: {count} vectors written to {args.out}")
    else:
        result = predict(read_record(args.record))
        for key, value in result.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
