"""PRBS7 stimulus"""

import argparse
import math
import shlex
import sys
from pathlib import Path
from typing import NamedTuple

PERIOD = 127
DEFAULT_SEED = 0x7F
PAIRS_PER_LINE = 4
PARAMETERS = ("prbs_ui", "prbs_t0", "prbs_bits", "prbs_seed")


class Stimulus(NamedTuple):
    ui: float
    t0: float
    bits: int
    seed: int


def prbs7(count, seed=DEFAULT_SEED):
    """Return count bits of x^7 + x^6 + 1 from a Fibonacci LFSR, newest bit out."""
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"seed {seed:#x} must be a non-zero 7-bit state")
    if count < 0:
        raise ValueError("bit count must not be negative")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl_points(bits, ui, edge, t0):
    """Return (time, level) breakpoints, 0 V before t0 and then +1 or -1 per bit."""
    if not bits:
        raise ValueError("no bits")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must lie between 0 and the UI {ui}")
    if t0 < edge / 2:
        raise ValueError(f"t0 {t0} must leave room for half an edge")
    levels = [1.0 if bit else -1.0 for bit in bits]
    points = [(0.0, 0.0)]
    if t0 - edge / 2 > 0:
        points.append((t0 - edge / 2, 0.0))
    points.append((t0 + edge / 2, levels[0]))

    # Place breakpoints only where the level changes
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        boundary = t0 + index * ui
        points.append((boundary - edge / 2, levels[index - 1]))
        points.append((boundary + edge / 2, levels[index]))
    return points


def pwl_source(points, name="vpat", node="pat"):
    pairs = [f"{time:.12g} {level:g}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), PAIRS_PER_LINE):
        lines.append("+ " + " ".join(pairs[start:start + PAIRS_PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def parameter_lines(stimulus):
    """Return .param and .csparam lines that hand the stimulus to the deck's control block."""
    values = " ".join(f"{name}={value:.12g}" for name, value in zip(PARAMETERS, stimulus))
    passed = " ".join(f"{name}={{{name}}}" for name in PARAMETERS)
    return f".param {values}\n.csparam {passed}\n"


def read_parameters(path):
    """Read the stimulus that a deck printed beside its record, as "name = value" lines."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file; the deck must print {' '.join(PARAMETERS)} into it")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or name not in PARAMETERS:
            raise ValueError(f"{path}:{number}: {line!r} is not one of {', '.join(PARAMETERS)} = value")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")

    # Check the values as the generator would
    ui, t0, bits, seed = (values[name] for name in PARAMETERS)
    if not ui > 0 or t0 < 0:
        raise ValueError(f"{path}: UI {ui:g} s must be positive and start {t0:g} s not negative")
    if bits != round(bits) or bits < 1 or seed != round(seed) or not 1 <= seed <= 0x7F:
        raise ValueError(f"{path}: {bits:g} bits and seed {seed:g} must be a positive count and a 7-bit state")
    return Stimulus(ui, t0, int(bits), int(seed))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m nahrix.prbs", description="Write a PRBS7 PWL source.")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--ui", type=float, required=True)
    parser.add_argument("--edge", type=float, required=True)
    parser.add_argument("--t0", type=float, required=True)
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=DEFAULT_SEED)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)

    bits = prbs7(options.bits, options.seed)
    points = pwl_points(bits, options.ui, options.edge, options.t0)
    command = "python3 -m nahrix.prbs " + " ".join(shlex.quote(argument) for argument in argv)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    stimulus = Stimulus(options.ui, options.t0, options.bits, options.seed)
    options.out.write_text(f"* generated by nahrix.prbs, do not edit: {command}\n" + parameter_lines(stimulus)
                           + pwl_source(points))
    print(f"prbs: {options.bits} bits, {len(points)} breakpoints, last at {points[-1][0]:.6g} s, "
          f"written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
