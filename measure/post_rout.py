# ==== post_rout.py: output resistance of the conducting side, at DC ====
# The deck sweeps IOP at DC from one level to another with code 127 held by the latches (Paidac design review, R23);
# the step is read from the recorded v(iop), so nothing here repeats the deck's levels.

import numpy as np

from measure.bench import run_folder, vdd
from measure.records import MeasureError, read_table, report

LINES      = [f"v(xdut.sw{side}{bit})" for side in "pn" for bit in range(7)]
FULL_SCALE = 508e-6
RAIL       = 0.05       # a switch gate within this of its rail holds its code, V
TOLERANCE  = 0.05       # I(IOP) within this fraction of full scale
LEAST_STEP = 1e-3       # the sweep moves IOP by at least this, V


def measure(table, supply):
    """{rout_kohm, iop_ua, step_mv} of a DC sweep of IOP: its first and last points, code 127 held."""
    level, current = table["v(iop)"], table["i(viop)"]
    if len(level) < 2:
        raise MeasureError(f"the sweep holds {len(level)} point, not two levels of IOP")
    step = float(level[-1] - level[0])
    if not step >= LEAST_STEP:
        raise MeasureError(f"the sweep moves IOP by {step * 1e3:.4g} mV, not up by at least {LEAST_STEP * 1e3:g} mV")

    # code 127 held
    wrong = [f"{name} reaches {table[name].max() if 'swp' in name else table[name].min():.3f} V"
             for name in LINES
             if ("swp" in name and table[name].max() > RAIL)
             or ("swn" in name and table[name].min() < supply - RAIL)]
    if wrong:
        raise MeasureError("no rout: switch gates away from their rails (code 127 not held): " + "; ".join(wrong[:4]))

    # current at both levels
    low, high = float(current[0]), float(current[-1])
    if abs((low + high) / 2 - FULL_SCALE) > TOLERANCE * FULL_SCALE:
        raise MeasureError(f"no rout: I(IOP) is {(low + high) / 2 * 1e6:.1f} uA, outside 508 uA +- 5 %")
    if low <= high:
        raise MeasureError(f"no rout: I(IOP) did not fall as IOP rose ({low * 1e6:.4f} to {high * 1e6:.4f} uA)")
    return {"rout_kohm": step / (low - high) / 1e3,
            "iop_ua":    (low + high) / 2 * 1e6,
            "step_mv":   step * 1e3}


def main():
    table = read_table(run_folder() / "rout.txt", ["v(iop)", "i(viop)", *LINES])
    if np.any(np.diff(table["v(iop)"]) <= 0):
        raise MeasureError("rout.txt: v(iop) does not rise from point to point: not the deck's sweep")
    report(measure(table, vdd()))


if __name__ == "__main__":
    main()
