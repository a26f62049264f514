#!/usr/bin/env python3
"""Receiver figures from the run's record"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from nahrix.code import code_at, done_time
from nahrix.eye import mid_eye_errors
from nahrix.jitter import dj_pp
from nahrix.prbs import prbs7, read_parameters
from nahrix.wave import read_wrdata

RECORD = "rx.dat"
STIMULUS = "stimulus.txt"
RESET_RELEASE = 300e-9
PREAMBLE = 127
SCORED = 254
MAX_LATENCY = 4
BITS = ["v(b5)", "v(b4)", "v(b3)", "v(b2)", "v(b1)", "v(b0)"]


def read_stimulus(folder):
    """Return the stimulus that the run printed beside its record, one preamble and the scored bits."""
    stimulus = read_parameters(os.path.join(folder, STIMULUS))
    if stimulus.bits != PREAMBLE + SCORED:
        raise ValueError(f"{folder}/{STIMULUS}: {stimulus.bits} bits, the bench scores {SCORED} "
                         f"after a preamble of {PREAMBLE}")
    return stimulus


def figures(folder, vdd):
    """Print the figures of one run; a stimulus or record that cannot be read raises ValueError."""
    print(f"reading {folder}/{STIMULUS} and {folder}/{RECORD}", file=sys.stderr)
    stimulus = read_stimulus(folder)
    record = read_wrdata(os.path.join(folder, RECORD), ["v(rx_out)", "v(xtop.xrx.vref)", "v(done)"] + BITS)
    t = record["time"]
    print(f"UI {stimulus.ui * 1e9:.6g} ns, data from {stimulus.t0 * 1e6:.6g} us, seed {stimulus.seed:#x}",
          file=sys.stderr)

    # Calibration time and code, only once done has risen, after the reset's release and before the data
    done = done_time(t, record["v(done)"], vdd / 2)
    if done is None:
        print("done never rose; cal_time_ns and cal_code are not printed", file=sys.stderr)
    elif done <= RESET_RELEASE:
        raise ValueError(f"done rose at {done * 1e9:.4g} ns, before the reset's release at {RESET_RELEASE * 1e9:.4g} ns")
    elif done >= stimulus.t0:
        raise ValueError(f"done rose at {done * 1e6:.4g} us, after the data started at {stimulus.t0 * 1e6:.4g} us")
    else:
        print(f"cal_time_ns = {(done - RESET_RELEASE) * 1e9:.2f}")
        print(f"cal_code = {code_at(t, [record[name] for name in BITS], done, vdd / 2)}")

    # Scored bits at mid-eye, with one fixed polarity
    expected = prbs7(PREAMBLE + SCORED, stimulus.seed)[PREAMBLE:]
    first = stimulus.t0 + PREAMBLE * stimulus.ui
    eye = mid_eye_errors(t, record["v(rx_out)"], record["v(xtop.xrx.vref)"], first, stimulus.ui, expected,
                         MAX_LATENCY)
    print(f"bit_errors = {eye.errors}")
    print(f"eye_offset_ui = {eye.offset_ui:.3f}")
    print(f"latency_ui = {eye.latency_ui}")

    # Deterministic jitter of the scored crossings
    dj = dj_pp(t, record["v(rx_out)"], record["v(xtop.xrx.vref)"], first, stimulus.ui, SCORED)
    print(f"dj_ui = {dj:.4f}")


def main():
    try:
        figures(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except ValueError as error:
        print(f"receiver: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
