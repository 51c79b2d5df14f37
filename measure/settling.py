# ==== settling.py: settling time and glitch impulse of a step ====

import numpy as np

from measure.records import MeasureError, check_series, crossings

DRIFT_LIMIT = 0.1   # LSB the final level may still move over the record's last part: a fifth of the +-0.5 LSB band


# ---- Levels ----------------------------------------------------------------------------------------------------------

def mean_over(time, values, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"too few samples for {what} ({start:.6g} to {stop:.6g} s)")
    return float(values[inside].mean())


def levels(time, values, edge, before, after):
    """(initial, final): the means over `before` seconds ending at the edge and over the record's last `after`."""
    time, values = check_series(time, values, "step")
    if not time[0] <= edge - before or not edge < time[-1] - after:
        raise MeasureError(f"the record ({time[0]:.6g} to {time[-1]:.6g} s) does not hold {before:.3g} s before the "
                           f"edge at {edge:.6g} s and {after:.3g} s at its end")
    return (mean_over(time, values, edge - before, edge, "the level before the edge"),
            mean_over(time, values, time[-1] - after, time[-1], "the final level"))


# ---- Settling --------------------------------------------------------------------------------------------------------

def settle_time(time, values, edge, steps, tolerance=0.5, before=1e-9, after=1e-9, drift_span=None,
                drift_limit=DRIFT_LIMIT, least_step=0.0):
    """(seconds from the edge until the output stays within tolerance LSB of its final level, LSB in V, drift in LSB).

    The record runs to the end of the code's hold; its last `after` seconds give the final level. The drift is how
    far that level moved over the record's last `drift_span` seconds (default: the second half of the hold): the
    level `drift_span` earlier is the mean over `after` seconds ending there. A drift over `drift_limit` LSB means the
    final level is not final yet, and fails.
    """
    time, values = check_series(time, values, "step")
    initial, final = levels(time, values, edge, before, after)
    lsb = abs(final - initial) / steps
    if lsb == 0 or abs(final - initial) < least_step:
        raise MeasureError(f"the output did not step at the edge: it moved {abs(final - initial) * 1e3:.4g} mV, "
                           f"less than {least_step * 1e3:.4g} mV")

    # a level that is final
    span = (time[-1] - edge) / 2 if drift_span is None else drift_span
    if not after <= span <= time[-1] - edge - after:
        raise MeasureError(f"a drift span of {span:.3g} s does not fit a hold of {time[-1] - edge:.3g} s")
    earlier = mean_over(time, values, time[-1] - span - after, time[-1] - span, "the level before the final one")
    drift = abs(final - earlier) / lsb
    if drift > drift_limit:
        raise MeasureError(f"the output still drifts {drift:.3g} LSB over the last {span * 1e9:.3g} ns of its hold "
                           f"(at most {drift_limit:g}): its final level is not final")

    # a step that starts at the edge
    error = np.abs(values - final) - tolerance * lsb
    if np.interp(edge, time, error) <= 0:
        raise MeasureError("the output is already within the tolerance of its final level at the clock edge: the "
                           "step happened before it")

    # last exit from the band
    late = np.flatnonzero((error > 0) & (time >= edge))
    last = late[-1]
    if last == len(time) - 1:
        raise MeasureError("the output is still outside the tolerance at the end of the record")
    t0, t1, e0, e1 = time[last], time[last + 1], error[last], error[last + 1]
    inside = t0 + e0 / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    return float(inside - edge), lsb, drift


# ---- Glitch ----------------------------------------------------------------------------------------------------------

def glitch_impulse(time, values, edge, before=1e-9, after=1e-9):
    """(impulse, net area) in V*s of the output less the ideal step placed at its last mid-level crossing.

    The impulse is the larger of the positive and the negative area, so that a glitch's two lobes do not cancel;
    the net area is the positive less the negative. Placing the step at the last mid-level crossing leaves the
    converter's latency out.
    """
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
    t = time[after_edge]
    # The ideal step's corner falls between samples: it goes into the record twice, once on each level, so that the
    # integral is exact.
    at = np.searchsorted(t, step_at)
    t = np.insert(t, [at, at], step_at)
    v = np.interp(t, time, values)
    ideal = np.where(np.arange(len(t)) <= at, initial, final)
    error = v - ideal
    positive = float(np.trapezoid(np.clip(error, 0, None), t))
    negative = float(np.trapezoid(np.clip(-error, 0, None), t))
    return max(positive, negative), positive - negative
