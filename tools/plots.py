"""Datasheet plots"""

import io

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nahrix.jitter import crossing_phases  # noqa: E402
from nahrix.wave import circular_mean  # noqa: E402

SIZE_IN = (6.4, 4.0)
DPI = 100
STARTUP_WINDOW_NS = 150
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_cold_low_r": "tab:cyan", "ss_hot": "tab:red",
                  "ff_cold": "tab:green"}


def crossing_phase(t, v, vth, start, ui, count):
    """Return the mean phase of the threshold crossings after start, in UI within [0, 1)."""
    phases = crossing_phases(t, v, vth, start, ui, count)
    if len(phases) == 0:
        raise ValueError("no threshold crossing in the scored window")
    return circular_mean(phases)


def eye_traces(t, v, start, ui, count, phase):
    """Cut the record into traces two UI long, each starting half a UI before a crossing.

    The crossings then lie at 0.5 and 1.5 UI and mid-eye at 1 UI.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    traces = []
    for bit in range(count - 1):
        begin = start + (bit + phase - 0.5) * ui
        if begin < t[0] or begin + 2 * ui > t[-1]:
            continue
        inside = (t >= begin) & (t <= begin + 2 * ui)
        grid = np.concatenate(([begin], t[inside], [begin + 2 * ui]))
        traces.append(((grid - begin) / ui, np.interp(grid, t, v)))
    if not traces:
        raise ValueError("the record holds no whole trace of the scored bits")
    return traces


def code_numbers(columns, level):
    """Return the code on the bit columns (MSB first) at every point."""
    if not columns:
        raise ValueError("no bit columns")
    code = np.zeros(len(columns[0]), dtype=int)
    for column in columns:
        code = 2 * code + (np.asarray(column, dtype=float) > level)
    return code


def settled_fraction(values):
    """Return values relative to their last value."""
    values = np.asarray(values, dtype=float)
    if values[-1] == 0:
        raise ValueError("the last value is zero")
    return values / values[-1]


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=rows > 1, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, path, command, caption):
    """Write a PNG at the datasheet's size, with the command and caption in its text chunks."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI,
                   metadata={"Software": command, "Description": caption, "Title": path.stem})
    plt.close(figure)
    path.write_bytes(buffer.getvalue())
    return path.stat().st_size


def plot_response(curves, path, command, caption):
    """curves: {corner: (frequency, dB ohm)}"""
    figure, (axis,) = new_figure()
    for corner, (frequency, response) in curves.items():
        axis.semilogx(frequency, response, color=CORNER_COLOURS.get(corner), label=corner, linewidth=1.2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rx_out per photocurrent (dB ohm)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return save(figure, path, command, caption)


def plot_eyes(eyes, path, command, caption):
    """eyes: [(title, traces, threshold)]"""
    figure, axes = plt.subplots(1, len(eyes), figsize=SIZE_IN, dpi=DPI, sharey=True, squeeze=False)
    for axis, (title, traces, threshold) in zip(axes[0], eyes):
        for phase, voltage in traces:
            axis.plot(phase, voltage, color="tab:blue", linewidth=0.4, alpha=0.35)
        axis.axhline(threshold, color="black", linestyle="--", linewidth=0.8)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("time (UI)")
        axis.set_xlim(0, 2)
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("v(rx_out) (V)")
    return save(figure, path, command, caption)


def plot_calibration(time, rx_out, vref, code, done, path, command, caption):
    figure, (top, middle, bottom) = new_figure(3)
    microseconds = np.asarray(time) * 1e6
    top.plot(microseconds, rx_out, color="tab:blue", linewidth=0.8, label="rx_out")
    top.plot(microseconds, vref, color="black", linewidth=0.8, label="vref")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="upper right")
    middle.step(microseconds, code, where="post", color="tab:red", linewidth=1.0)
    middle.set_ylabel("code")
    middle.set_ylim(-2, 65)
    bottom.plot(microseconds, done, color="tab:green", linewidth=1.0)
    bottom.set_ylabel("done (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    return save(figure, path, command, caption)


def plot_dac(code, current_ua, half_ua, dnl, path, command, caption):
    figure, (top, bottom) = new_figure(2)
    top.plot(code, current_ua, ".-", color="tab:blue", markersize=3, linewidth=0.8, label="done low")
    top.plot(code, half_ua, ".-", color="tab:orange", markersize=3, linewidth=0.8, label="done high (half step)")
    top.set_ylabel("sink current (uA)")
    top.legend(fontsize=8)
    bottom.bar(np.asarray(code[1:]) - 0.5, dnl, width=0.8, color="tab:blue")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code (step to)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    bottom.set_xlim(-1, 64)
    return save(figure, path, command, caption)


def plot_startup(records, path, command, caption):
    """records: [(rail label, time, {node: voltage}, {current: relative value})]"""
    figure, (top, bottom) = new_figure(2)
    styles = ["-", "--"]
    for style, (rail, time, nodes, currents) in zip(styles, records):
        nanoseconds = np.asarray(time) * 1e9
        for (name, voltage), colour in zip(nodes.items(), ["tab:blue", "tab:orange", "black"]):
            top.plot(nanoseconds, voltage, style, color=colour, linewidth=0.9, label=f"{name}, from {rail}")
        for (name, relative), colour in zip(currents.items(), ["tab:purple", "tab:green"]):
            bottom.plot(nanoseconds, relative, style, color=colour, linewidth=0.9, label=f"{name}, from {rail}")
    top.set_ylabel("V")
    top.legend(fontsize=6, ncol=2, loc="lower right")
    bottom.set_ylabel("of final value")
    bottom.set_ylim(-0.2, 2.0)
    bottom.set_xlim(0, STARTUP_WINDOW_NS)
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=6, ncol=2, loc="lower right")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    return save(figure, path, command, caption)
