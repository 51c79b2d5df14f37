# ==== linearity.py: endpoint INL and DNL of a static transfer ====

import numpy as np

from measure.records import MeasureError


# ---- Endpoint fit ----------------------------------------------------------------------------------------------------
# V[c] is the differential output at code c; the line through codes 0 and N-1 sets the LSB:
#   LSB    = (V[N-1] - V[0]) / (N - 1)
#   INL[c] = (V[c] - V[0]) / LSB - c          c = 0 .. N-1
#   DNL[c] = (V[c] - V[c-1]) / LSB - 1        c = 1 .. N-1

def endpoint(codes, values, bits=7):
    """(INL array, DNL array, LSB) from codes and their outputs, in any order, each code 0 .. N-1 once."""
    codes, values = np.asarray(codes), np.asarray(values, dtype=float)
    count = 2 ** bits
    if codes.shape != values.shape or codes.ndim != 1:
        raise MeasureError(f"codes and values differ in shape ({codes.shape} and {values.shape})")
    if len(codes) != count:
        raise MeasureError(f"a {bits}-bit sweep has {count} codes; this one has {len(codes)}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("an output value is not a finite number")
    if not np.array_equal(np.sort(codes), np.arange(count)):
        missing = sorted(set(range(count)) - set(codes.tolist()))
        raise MeasureError(f"every code 0..{count - 1} must appear once; missing {missing[:8]}")
    ordered = values[np.argsort(codes)]
    lsb = (ordered[-1] - ordered[0]) / (count - 1)
    if lsb == 0:
        raise MeasureError("the outputs at the first and last codes are equal, so there is no LSB")
    inl = (ordered - ordered[0]) / lsb - np.arange(count)
    dnl = np.diff(ordered) / lsb - 1
    return inl, dnl, lsb
