# ==== sweep.py: the model's SFDR against tone frequency ====
# The model plays, with the parameters that the model bench made at each corner: every odd tone from 1 to 63 cycles
# in 128 periods (the sfdr bench's tones, 32 points a period), and long records of 4096 periods. The transistors'
# figures at 7 and 31 in 128 are read from the sign-off's values.csv files and put beside the model's.

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from measure import model_bench, spectrum
from measure.bench import ROOT
from measure.bench import write_codes as write_model_codes
from measure.records import MeasureError

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_stimuli  # noqa: E402

SHORT_PERIODS = 128
LONG_PERIODS  = 4096
SETTLING      = 16
SHORT_CYCLES  = list(range(1, 64, 2))
# Near the short tones' frequencies, each an odd count, so no code repeats within a long record.
LONG_CYCLES   = [32 * cycles + 1 for cycles in (1, 7, 15, 23, 31, 39, 47, 55, 63)]
PERIOD        = make_stimuli.PERIOD
FIRST         = make_stimuli.FIRST
TRANSISTOR_ROWS = {"sfdr": 7, "sfdr31": 31}


# ---- Tones -----------------------------------------------------------------------------------------------------------

def long_tone(cycles, periods=LONG_PERIODS):
    """Codes of a full-scale tone, amplitude 63.5 codes, phase 0: no search over so long a record."""
    n = np.arange(periods)
    return np.clip(np.round(63.5 + 63.5 * np.sin(2 * np.pi * cycles * n / periods)), 0, 127).astype(int)


def write_codes(folder, name, codes, cycles):
    """NAME.codes for the model: the tone's last SETTLING codes, the record, one more."""
    periods = len(codes)
    played = np.r_[codes[-SETTLING:], codes, codes[:1]]
    write_model_codes(folder, name, played, f"{cycles}-in-{periods} tone for the model", "measure/sweep.py", PERIOD,
                      FIRST, settling=SETTLING, periods=periods, cycles=cycles)


# ---- Records ---------------------------------------------------------------------------------------------------------

def transistor_points(paths):
    """[(corner, cycles, sfdr, view)] of the rows sfdr and sfdr31 in the sign-off's values.csv files.

    The view is read from the run's own cells (measure/plots.py): the table alone does not tell an extracted array.
    """
    from measure.plots import array_view
    points = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no values.csv (a sign-off run of the sfdr benches writes it)")
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        if rows and not {"row", "where", "value"} <= rows[0].keys():
            raise MeasureError(f"{path}: not a values.csv with row, where and value")
        for row in rows:
            if row["row"] in TRANSISTOR_ROWS:
                try:
                    value = float(row["value"])
                except ValueError:
                    raise MeasureError(f"{path}: {row['row']} at {row['where']} is not a number") from None
                view = array_view(path.parent / row["row"] / row["where"] / "cells.spice")
                points.append((row["where"], TRANSISTOR_ROWS[row["row"]], value,
                               "extracted" if view == "extracted array" else "schematic"))
    if not points:
        raise MeasureError("the values.csv files hold no transistor SFDR")
    return sorted(set(points))


def corner_parameters(runs, corner):
    folder = Path(runs) / "spec" / "model" / corner
    try:
        return model_bench.finished_run(folder)
    except MeasureError as error:
        raise MeasureError(f"{error} (make sweep runs the model bench at {corner})") from None


def sweep(runs, corners, out):
    """[(corner, source, record periods, cycles, MHz, SFDR dB)] of the model at every tone and corner."""
    rows = []
    for corner in corners:
        parameters = corner_parameters(runs, corner)
        folder = Path(out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        tones = [(SHORT_PERIODS, cycles, make_stimuli.tone(cycles)[0]) for cycles in SHORT_CYCLES]
        tones += [(LONG_PERIODS, cycles, long_tone(cycles)) for cycles in LONG_CYCLES]
        for periods, cycles, codes in tones:
            name = f"tone_{cycles}_{periods}"
            write_codes(folder, name, codes, cycles)
            _, _, record = model_bench.play(folder, parameters, name, cases=folder)
            (folder / f"model_{name}.txt").unlink()
            found, _ = spectrum.sfdr(record, cycles, periods // 2)
            rows.append((corner, "model", periods, cycles, cycles / periods / PERIOD / 1e6, found))
            print(f"{corner:11s} {periods:5d} periods  {cycles:5d} cycles  {rows[-1][4]:7.3f} MHz  {found:6.2f} dB",
                  flush=True)
    return rows


def summary(rows):
    lines = ["corner       source     periods  worst SFDR dB  at MHz   best SFDR dB"]
    for key in sorted({(row[0], row[1], row[2]) for row in rows}):
        chosen = [row for row in rows if (row[0], row[1], row[2]) == key]
        worst = min(chosen, key=lambda row: row[5])
        best = max(row[5] for row in chosen)
        lines.append(f"{key[0]:12s} {key[1]:10s} {key[2]:7d}  {worst[5]:13.2f}  {worst[4]:6.3f}   {best:12.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="SFDR of the model against tone frequency, at several corners")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "sweep" / "runs",
                        help="a `signoff sim ... model` output folder")
    parser.add_argument("--corners", default="typical,slow_cold,fast_cold,skewed_cold")
    parser.add_argument("--transistors", type=Path, nargs="+", required=True,
                        help="values.csv files of sign-off runs of the sfdr and sfdr31 benches")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweep")
    args = parser.parse_args()
    corners = args.corners.split(",")
    args.out.mkdir(parents=True, exist_ok=True)

    rows = sweep(args.runs, corners, args.out)
    rows += [(corner, view, SHORT_PERIODS, cycles, cycles / SHORT_PERIODS / PERIOD / 1e6, value)
             for corner, cycles, value, view in transistor_points(args.transistors) if corner in corners]
    header = ["# ==== sweep.csv: SFDR against tone frequency, model and transistors ====",
              f"# Generated by measure/sweep.py from the model bench's runs in {args.runs} and the transistors' "
              f"values in {', '.join(map(str, args.transistors))}.",
              "corner,source,record_periods,cycles,frequency_mhz,sfdr_db"]
    (args.out / "sweep.csv").write_text("\n".join(header + [f"{c},{s},{p},{k},{f:.6f},{v:.4f}"
                                                            for c, s, p, k, f, v in rows]) + "\n")
    table = summary(rows)
    (args.out / "sweep.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
