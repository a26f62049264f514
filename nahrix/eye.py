"""Mid-eye decision with a latency search"""

from typing import NamedTuple

import numpy as np

from nahrix.wave import circular_mean, threshold_crossings

MINIMUM_COVERAGE = 0.5


class EyeResult(NamedTuple):
    errors: int
    offset_ui: float
    latency_ui: int
    crossings: int


def decide(t, v, vth, times):
    """Return 1 where v is above vth at the given times, 0 elsewhere."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(v, dtype=float) - np.broadcast_to(np.asarray(vth, dtype=float), t.shape)
    return (np.interp(times, t, difference) > 0).astype(int)


def mid_eye_errors(t, v, vth, t_first, ui, expected, max_latency):
    """Count wrong scored bits sampled half a UI from the mean crossing phase."""
    t = np.asarray(t, dtype=float)
    expected = np.asarray(expected, dtype=int)
    count = len(expected)
    if count == 0:
        raise ValueError("no expected bits")
    if t_first < t[0]:
        raise ValueError(f"scored window starts at {t_first:.6g} s, before the record")

    # Find the crossing phase on the bit grid
    crossings = threshold_crossings(t, v, vth, t_first, t_first + count * ui)
    if len(crossings):
        offset = (circular_mean((crossings - t_first) / ui) + 0.5) % 1.0
    else:
        offset = 0.5

    # Pick the alignment with the strongest correlation of either sign, so that inverted data
    # is aligned and counted as wrong; the decision polarity itself stays fixed
    best = None
    for latency in range(max_latency + 1):
        times = t_first + (np.arange(count) + latency + offset) * ui
        inside = (times >= t[0]) & (times <= t[-1])
        if np.count_nonzero(inside) < MINIMUM_COVERAGE * count:
            continue
        wrong = np.count_nonzero(decide(t, v, vth, times[inside]) != expected[inside])
        strength = abs(wrong / np.count_nonzero(inside) - 0.5)
        if best is None or strength > best[0]:
            best = (strength, latency, times, inside)
    if best is None:
        raise ValueError("record too short for any latency up to the largest searched")

    _, latency, times, inside = best
    if not np.all(inside):
        raise ValueError(f"record ends at {t[-1]:.6g} s, before the last mid-eye at {times[-1]:.6g} s "
                         f"(latency {latency} UI)")
    errors = int(np.count_nonzero(decide(t, v, vth, times) != expected))
    return EyeResult(errors, float(offset), latency, len(crossings))


def sent_eye_opening(t, v, t_first, ui, sent, offset_ui, latency_ui):
    """Return the lowest mid-eye level of the sent ones less the highest of the sent zeros.

    The traces are split by the bits that were sent, not by their level, so a closed or
    inverted eye reads negative.
    """
    t = np.asarray(t, dtype=float)
    sent = np.asarray(sent, dtype=int)
    if not np.any(sent == 1) or not np.any(sent == 0):
        raise ValueError("the sent bits hold no one or no zero")
    times = t_first + (np.arange(len(sent)) + latency_ui + offset_ui) * ui
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"mid-eye times {times[0]:.6g} to {times[-1]:.6g} s lie outside the record")
    levels = np.interp(times, t, np.asarray(v, dtype=float))
    return float(levels[sent == 1].min() - levels[sent == 0].max())
