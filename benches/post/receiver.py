#!/usr/bin/env python3
"""Receiver figures from the run's record"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from nahrix.code import code_at, done_time
from nahrix.eye import mid_eye_errors
from nahrix.jitter import dj_pp
from nahrix.prbs import prbs7
from nahrix.wave import read_wrdata

UI = 1.6075e-9
DATA_START = 2.5e-6
RESET_RELEASE = 300e-9
PREAMBLE = 127
SCORED = 254
MAX_LATENCY = 4
BITS = ["v(b5)", "v(b4)", "v(b3)", "v(b2)", "v(b1)", "v(b0)"]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder}/rx.dat", file=sys.stderr)
    record = read_wrdata(os.path.join(folder, "rx.dat"), ["v(rx_out)", "v(xtop.xrx.vref)", "v(done)"] + BITS)
    t = record["time"]

    # Calibration time and code, only once done has risen
    done = done_time(t, record["v(done)"], vdd / 2)
    if done is None:
        print("done never rose; cal_time_ns and cal_code are not printed", file=sys.stderr)
    else:
        print(f"cal_time_ns = {(done - RESET_RELEASE) * 1e9:.2f}")
        print(f"cal_code = {code_at(t, [record[name] for name in BITS], done, vdd / 2)}")

    # Scored bits at mid-eye, with one fixed polarity
    expected = prbs7(PREAMBLE + SCORED)[PREAMBLE:]
    first = DATA_START + PREAMBLE * UI
    eye = mid_eye_errors(t, record["v(rx_out)"], record["v(xtop.xrx.vref)"], first, UI, expected, MAX_LATENCY)
    print(f"bit_errors = {eye.errors}")
    print(f"eye_offset_ui = {eye.offset_ui:.3f}")
    print(f"latency_ui = {eye.latency_ui}")

    # Deterministic jitter of the scored crossings
    print(f"dj_ui = {dj_pp(t, record['v(rx_out)'], record['v(xtop.xrx.vref)'], first, UI, SCORED):.4f}")


if __name__ == "__main__":
    main()
