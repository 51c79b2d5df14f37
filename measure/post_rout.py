# ==== post_rout.py: output resistance of the conducting side ====

from measure.bench import run_folder, vdd
from measure.records import MeasureError, read_table, report

LINES      = [f"v(xdut.sw{side}{bit})" for side in "pn" for bit in range(7)]
PLATEAUS   = ("before", "high", "after")
FULL_SCALE = 508e-6
RAIL       = 0.05       # a switch gate within this of its rail holds its code, V
TOLERANCE  = 0.05       # I(IOP) within this fraction of full scale


def windows(path):
    """{plateau: (start, stop)} in seconds and levels: (low, high) of IOP in V, as the deck wrote them.

    One line 'NAME START STOP' a plateau (before, high, after), in time order, and one line 'levels LOW HIGH'.
    """
    if not path.is_file():
        raise MeasureError(f"{path}: the deck wrote no plateau windows")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in (*PLATEAUS, "levels") or words[0] in found:
            raise MeasureError(f"{path}: line {number} is not 'before|high|after START STOP' or 'levels LOW HIGH' "
                               f"once each: {line[:60]}")
        try:
            start, stop = float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds something that is not a number: {line[:60]}") from None
        if not 0 <= start < stop:
            what = "IOP's levels do not rise" if words[0] == "levels" else f"the window of {words[0]} is empty or negative"
            raise MeasureError(f"{path}: {what} ({start:g} to {stop:g})")
        found[words[0]] = (start, stop)
    if missing := [name for name in (*PLATEAUS, "levels") if name not in found]:
        raise MeasureError(f"{path}: no {' and no '.join('levels' if name == 'levels' else 'window of ' + name for name in missing)}")
    if not (found["before"][1] <= found["high"][0] and found["high"][1] <= found["after"][0]):
        raise MeasureError(f"{path}: the plateaus are not in the order before, high, after")
    return found


def mean(table, name, window):
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    if inside.sum() < 2:
        raise MeasureError(f"too few points of {name} between {window[0] * 1e9:g} and {window[1] * 1e9:g} ns")
    return float(table[name][inside].mean())


def main():
    folder = run_folder()
    plateaus = windows(folder / "rout_windows.txt")
    table = read_table(folder / "rout.txt", ["time", "i(viop)", *LINES])
    if table["time"][-1] < plateaus["after"][1]:
        raise MeasureError(f"the run ends at {table['time'][-1] * 1e9:g} ns, before its last plateau")
    supply = vdd()

    # code 127 held
    held = table["time"] >= plateaus["before"][0]
    wrong = [f"{name} reaches {table[name][held].max() if 'swp' in name else table[name][held].min():.3f} V"
             for name in LINES
             if ("swp" in name and table[name][held].max() > RAIL)
             or ("swn" in name and table[name][held].min() < supply - RAIL)]
    if wrong:
        raise MeasureError("no rout: switch gates away from their rails (code 127 not held): " + "; ".join(wrong[:4]))

    # current at each plateau
    before, after = mean(table, "i(viop)", plateaus["before"]), mean(table, "i(viop)", plateaus["after"])
    low, high = (before + after) / 2, mean(table, "i(viop)", plateaus["high"])
    if abs((low + high) / 2 - FULL_SCALE) > TOLERANCE * FULL_SCALE:
        raise MeasureError(f"no rout: I(IOP) is {(low + high) / 2 * 1e6:.1f} uA, outside 508 uA +- 5 %")
    if low <= high:
        raise MeasureError(f"no rout: I(IOP) did not fall as IOP rose ({low * 1e6:.4f} to {high * 1e6:.4f} uA)")

    step = plateaus["levels"][1] - plateaus["levels"][0]
    report({"rout_kohm": step / (low - high) / 1e3,
            "iop_ua":    (low + high) / 2 * 1e6,
            "drift_na":  (after - before) * 1e9})


if __name__ == "__main__":
    main()
