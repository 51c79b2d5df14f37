"""Settling time and glitch impulse of a DAC step.

Settling: the output before the clock edge is the initial level (the mean over `before` seconds ending at the
edge), the output at the end of the record the final level (the mean over its last `after` seconds). The step
spans `steps` LSB, so one LSB is |final - initial| / steps. The settling time is from the clock edge to the last
instant at which the output is more than `tolerance` LSB from the final level (interpolated between samples).

Glitch impulse (differential, 63 to 64): the output less an ideal step from the initial to the final level, placed
at the output's last crossing of the mid level; the figure is the larger of the positive and the negative area of
that difference, from the clock edge to the end of the record, in V*s. Placing the step at the last mid-level
crossing leaves the converter's latency out of the figure; taking the larger single-signed area, not the net one,
keeps a glitch's two lobes from cancelling each other.
"""

import numpy as np

from measure.records import MeasureError, check_series, crossings


def levels(time, values, edge, before, after):
    """(initial, final) levels around a step at `edge`."""
    time, values = check_series(time, values, "step")
    if not time[0] <= edge - before or not edge < time[-1] - after:
        raise MeasureError(f"the record ({time[0]:.6g} to {time[-1]:.6g} s) does not hold {before:.3g} s before the "
                           f"edge at {edge:.6g} s and {after:.3g} s at its end")
    initial = values[(time >= edge - before) & (time <= edge)]
    final = values[time >= time[-1] - after]
    if len(initial) < 2 or len(final) < 2:
        raise MeasureError("too few samples to take the levels before the edge and at the end")
    return float(initial.mean()), float(final.mean())


def settle_time(time, values, edge, steps, tolerance=0.5, before=1e-9, after=1e-9, final=None):
    """(seconds from the edge until the output stays within tolerance LSB of its final level, LSB in volts).

    final, where given, is the final level taken elsewhere (later in the run); else the record's last `after` s.
    """
    time, values = check_series(time, values, "step")
    initial, last = levels(time, values, edge, before, after)
    final = last if final is None else final
    lsb = abs(final - initial) / steps
    if lsb == 0:
        raise MeasureError("the output did not step: the initial and final levels are equal")
    error = np.abs(values - final) - tolerance * lsb
    late = np.flatnonzero((error > 0) & (time >= edge))
    if len(late) == 0:
        return 0.0, lsb
    last = late[-1]
    if last == len(time) - 1:
        raise MeasureError("the output is still outside the tolerance at the end of the record")
    t0, t1, e0, e1 = time[last], time[last + 1], error[last], error[last + 1]
    inside = t0 + e0 / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    return float(inside - edge), lsb


def glitch_impulse(time, values, edge, before=1e-9, after=1e-9):
    """The larger single-signed area (V*s) of the output less the ideal step placed at its last mid-level crossing."""
    time, values = check_series(time, values, "step")
    initial, final = levels(time, values, edge, before, after)
    if initial == final:
        raise MeasureError("the output did not step: the initial and final levels are equal")
    middle = (initial + final) / 2
    after_edge = time >= edge
    found = crossings(time[after_edge], values[after_edge], middle, rising=final > initial)
    if len(found) == 0:
        raise MeasureError("the output never crosses its mid level after the edge")
    step_at = found[-1]
    t, v = time[after_edge], values[after_edge]
    # The ideal step's corner falls between samples: put it in the record twice, once on each level, so that the
    # integral is exact.
    at = np.searchsorted(t, step_at)
    t = np.insert(t, [at, at], step_at)
    v = np.interp(t, time, values)
    ideal = np.where(np.arange(len(t)) <= at, initial, final)
    error = v - ideal
    positive = np.trapezoid(np.clip(error, 0, None), t)
    negative = np.trapezoid(np.clip(-error, 0, None), t)
    return float(max(positive, negative))
