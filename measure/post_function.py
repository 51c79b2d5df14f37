# ==== post_function.py: the whole DAC's codes from power-up ====

import numpy as np

from measure.bench import cpu_figures, load, read_codes, run_folder
from measure.records import MeasureError, report

CASES = ("function_seq", "function_op")   # from power-up (slow_cold), from the operating point (the other corners)


def score(played, values, instants, first, count):
    """Figures of `count` readings from edge `first` on.

    fs_diff_mv is code 127 less code 0; code_error_lsb the largest distance of a reading from the line through codes
    0 and 127, in LSB of that line.
    """
    if first < 0 or count < 2 or first + count > len(played):
        raise MeasureError(f"edges {first} to {first + count - 1} are scored; the stimulus has {len(played)} codes")
    codes, readings = played[first:first + count], values[first:first + count]
    if not (np.any(codes == 0) and np.any(codes == 127)):
        raise MeasureError("the scored codes hold no code 0 or no code 127")
    zero, full = readings[codes == 0].mean(), readings[codes == 127].mean()
    lsb = (full - zero) / 127
    if lsb <= 0:
        raise MeasureError(f"code 127 reads {full * 1e3:.4g} mV, not above code 0 at {zero * 1e3:.4g} mV")
    error = np.abs(readings - (zero + codes * lsb)) / lsb
    return {"fs_diff_mv":     (full - zero) * 1e3,
            "code_error_lsb": float(error.max()),
            "worst_code":     float(codes[int(np.argmax(error))]),
            "scored_codes":   float(count)}


def bias_drift(time, bias, start, instants):
    """(drift, span) of a bias line over the scored window, in V.

    The drift is the spread of its values at the instants where codes are read, where the kicks of the code changes
    have died down; the span is the spread of the whole waveform from the first scored edge, kicks included.
    """
    window = (time >= start) & (time <= instants[-1])
    if window.sum() < 2 or len(instants) < 2 or instants[0] < start:
        raise MeasureError("too few points of the bias line in the scored window")
    read = np.interp(instants, time, bias)
    return float(read.max() - read.min()), float(bias[window].max() - bias[window].min())


def played_case(folder):
    """The code sequence that the deck played, as it wrote it into function_case.txt."""
    path = folder / "function_case.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: the deck wrote no case")
    words = path.read_text().split()
    if len(words) != 1 or words[0] not in CASES:
        raise MeasureError(f"{path}: names no case of {', '.join(CASES)}: {' '.join(words)[:60]}")
    return words[0]


def main():
    case = played_case(run_folder())
    table, output, edges, played, settings = load("function.txt", case, ["v(xdut.xcore.vbp)"])
    if not {"scored_edge", "scored"} <= settings.keys():
        raise MeasureError(f"{case}.codes names no scored_edge and scored count")
    first, count = int(settings["scored_edge"]), int(settings["scored"])
    values, instants = read_codes(table["time"], output, edges, settings["period_s"])
    figures = score(played, values, instants, first, count)

    # VBP's drift while scored (Paidac design review, R5 and R15)
    drift, span = bias_drift(table["time"], table["v(xdut.xcore.vbp)"], edges[first], instants[first:first + count])
    figures["vbp_drift_mv"], figures["vbp_span_mv"] = drift * 1e3, span * 1e3
    figures["scored_from_us"] = float(edges[first]) * 1e6
    figures["from_power_up"] = float(case == "function_seq")
    figures.update(cpu_figures(table["time"], settings["period_s"]))
    report(figures)


if __name__ == "__main__":
    main()
