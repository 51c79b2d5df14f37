"""Post of the function bench: the whole DAC from power-up, the 24-code sequence, codes scored from 2 us on.

Prints fs_diff_mv (code 127 less code 0, differential, mean of their scored readings), code_error_lsb (the largest
distance of a scored reading from the line through codes 0 and 127, in LSB of that line) and vbp_drift_mv (how far
VBP moves over the scored window: the bias's start-up, Paidac design review R5).
"""

import numpy as np

from measure.bench import load, read_codes
from measure.records import MeasureError, say

SCORED_FROM = 2e-6


def main():
    table, output, edges, played, period = load("function.txt", "function_seq", ["v(xdut.xcore.vbp)"])
    values, instants = read_codes(table["time"], output, edges, period)
    scored = instants >= SCORED_FROM
    if scored.sum() < 24:
        raise MeasureError(f"only {scored.sum()} codes are read after {SCORED_FROM * 1e6:g} us; the sequence has 24")
    codes, values = played[scored], values[scored]
    if not (np.any(codes == 0) and np.any(codes == 127)):
        raise MeasureError("the scored codes hold no code 0 or no code 127")
    zero, full = values[codes == 0].mean(), values[codes == 127].mean()
    lsb = (full - zero) / 127
    if lsb <= 0:
        raise MeasureError(f"code 127 reads {full * 1e3:.4g} mV, not above code 0 at {zero * 1e3:.4g} mV")
    error = np.abs(values - (zero + codes * lsb)) / lsb
    window = table["time"] >= SCORED_FROM
    vbp = table["v(xdut.xcore.vbp)"][window]
    say("fs_diff_mv", (full - zero) * 1e3)
    say("code_error_lsb", float(error.max()))
    say("worst_code", float(codes[int(np.argmax(error))]))
    say("vbp_drift_mv", float(vbp.max() - vbp.min()) * 1e3)
    say("scored_codes", float(len(codes)))


if __name__ == "__main__":
    main()
