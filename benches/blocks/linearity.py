#!/usr/bin/env python3
# ==== linearity.py: INL and DNL of every code over mismatch samples ====

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from mismatch import BENCH, BITS, LIMIT_LSB, bit_currents, read_seed, read_units, score, summarise  # noqa: E402
from measure.plots import array_view  # noqa: E402
from measure.records import MeasureError  # noqa: E402

SAMPLES = 100
CORNER  = "typical"
COLUMNS = ["code", "inl_worst_sample_lsb", "dnl_worst_sample_lsb", "inl_min_lsb", "inl_max_lsb", "dnl_min_lsb",
           "dnl_max_lsb", "inl_mean_plus_3sigma_abs_lsb", "dnl_mean_plus_3sigma_abs_lsb"]


# ---- Reading the runs ------------------------------------------------------------------------------------------------

def sample_folders(runs, least=SAMPLES):
    """The sample folders of the mismatch run's array_units bench, at least `least` of them."""
    runs = Path(runs)
    bench = runs / "runs" / "spec" / BENCH
    if not bench.is_dir():
        raise MeasureError(f"{runs}: no mismatch runs (no {bench.relative_to(runs)}); `make mismatch` writes them")
    folders = sorted(bench.glob(f"{CORNER}_sample_*"))
    if len(folders) < least:
        raise MeasureError(f"{bench}: {len(folders)} samples, fewer than {least}")
    return folders


def read_sample(folder):
    """(seed, INL of codes 0..127, DNL of codes 1..127) of one sample folder."""
    folder = Path(folder)
    try:
        seed = read_seed(folder / "run.sp")
    except OSError as error:
        raise MeasureError(f"{folder}: no deck to read the seed from ({error.strerror})") from None
    inl, dnl = score(bit_currents(read_units(folder / "units.txt")))
    return seed, inl, dnl


def read_view(folders):
    """The array's netlist, one for every sample."""
    views = {array_view(Path(folder) / "cells.spice") for folder in folders}
    if len(views) != 1:
        raise MeasureError(f"the samples simulated different netlists of the array: {', '.join(sorted(views))}")
    return views.pop()


# ---- Per-code table --------------------------------------------------------------------------------------------------
# Over the samples s at each code c:
#   worst sample     the sample whose largest |INL| (or |DNL|) over all codes is the largest
#   mean + 3 sigma   |mean_s X[s, c]| + 3 std_s X[s, c], X signed INL or DNL, std with n - 1

def code_table(samples):
    """{column: array over codes 0..127}, worst INL seed, worst DNL seed, from [(seed, INL, DNL)].

    Code 0 has no DNL: its DNL entries are NaN.
    """
    if len(samples) < 2:
        raise MeasureError("a spread needs at least two samples")
    seeds = [seed for seed, _, _ in samples]
    if len(set(seeds)) != len(seeds):
        raise MeasureError("two samples share a seed")
    inl = np.array([sample[1] for sample in samples])
    dnl = np.array([sample[2] for sample in samples])
    if inl.shape[1] != 2 ** BITS or dnl.shape[1] != 2 ** BITS - 1:
        raise MeasureError(f"{inl.shape[1]} INL and {dnl.shape[1]} DNL codes, not {2 ** BITS} and {2 ** BITS - 1}")
    dnl = np.column_stack([np.full(len(samples), np.nan), dnl])

    # worst samples
    worst_inl = int(np.argmax(np.max(np.abs(inl), axis=1)))
    worst_dnl = int(np.argmax(np.nanmax(np.abs(dnl), axis=1)))

    # spread at each code
    def bound(values):
        return np.abs(values.mean(axis=0)) + 3 * values.std(axis=0, ddof=1)

    table = {
        "code":                         np.arange(2 ** BITS),
        "inl_worst_sample_lsb":         inl[worst_inl],
        "dnl_worst_sample_lsb":         dnl[worst_dnl],
        "inl_min_lsb":                  inl.min(axis=0),
        "inl_max_lsb":                  inl.max(axis=0),
        "dnl_min_lsb":                  dnl.min(axis=0),
        "dnl_max_lsb":                  dnl.max(axis=0),
        "inl_mean_plus_3sigma_abs_lsb": bound(inl),
        "dnl_mean_plus_3sigma_abs_lsb": bound(dnl),
    }
    return table, seeds[worst_inl], seeds[worst_dnl]


def sample_worsts(samples):
    """[(seed, largest |INL|, its code, largest |DNL|, its code)] of each sample."""
    return [(seed, float(np.max(np.abs(inl))), int(np.argmax(np.abs(inl))),
             float(np.max(np.abs(dnl))), int(np.argmax(np.abs(dnl))) + 1) for seed, inl, dnl in samples]


# ---- Writing ---------------------------------------------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_codes(path, table, runs, view, seeds, worst_inl_seed, worst_dnl_seed):
    header = [
        f"# linearity_codes.csv, written by benches/blocks/linearity.py from the runs in {shown(Path(runs) / 'runs')}",
        f"# view {view.replace(' ', '_')} bench {BENCH} corner {CORNER} samples {len(seeds)} first_seed {min(seeds)} "
        f"last_seed {max(seeds)} worst_inl_seed {worst_inl_seed} worst_dnl_seed {worst_dnl_seed}",
        "# INL and DNL in LSB, endpoint fit of IOP - ION; DNL of code c is the step from c - 1 to c (none at code 0)",
        "# worst_sample: the sample with the largest |INL| (or |DNL|) over all codes; min, max: over the samples",
        "# mean_plus_3sigma_abs at a code: |mean| + 3 x standard deviation (n - 1), signed values over the samples",
        ",".join(COLUMNS),
    ]
    lines = []
    for row in range(len(table["code"])):
        fields = [str(int(table["code"][row]))]
        for name in COLUMNS[1:]:
            value = table[name][row]
            fields.append("" if np.isnan(value) else f"{value:.5f}")
        lines.append(",".join(fields))
    Path(path).write_text("\n".join(header + lines) + "\n")


def report(samples, view):
    """The lines of linearity.txt."""
    worsts = sample_worsts(samples)
    summary = summarise([(seed, inl, dnl) for seed, inl, _, dnl, _ in worsts])
    by_seed = {row[0]: row for row in worsts}
    inl_seed, inl_value = summary["worst_inl"]
    dnl_seed, dnl_value = summary["worst_dnl"]
    over_inl = sum(1 for row in worsts if row[1] > LIMIT_LSB)
    over_dnl = sum(1 for row in worsts if row[3] > LIMIT_LSB)
    over = sum(1 for row in worsts if row[1] > LIMIT_LSB or row[3] > LIMIT_LSB)
    seeds = [row[0] for row in worsts]
    rows = [
        ("view",                           f"{view}, {BENCH} bench, {CORNER}"),
        ("samples",                        f"{len(samples)}"),
        ("seeds",                          f"{min(seeds)} to {max(seeds)}"),
        ("worst |INL|",                    f"{inl_value:.4f} LSB (seed {inl_seed}, code {by_seed[inl_seed][2]})"),
        ("worst |DNL|",                    f"{dnl_value:.4f} LSB (seed {dnl_seed}, code {by_seed[dnl_seed][4]})"),
        ("mean + 3 sigma of worst |INL|",  f"{summary['inl_3sigma']:.4f} LSB"),
        ("mean + 3 sigma of worst |DNL|",  f"{summary['dnl_3sigma']:.4f} LSB"),
        (f"samples over {LIMIT_LSB} LSB",  f"{over} (INL {over_inl}, DNL {over_dnl})"),
    ]
    width = max(len(name) for name, _ in rows)
    return [f"{name:<{width}}  {value}" for name, value in rows]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="INL and DNL of every code over mismatch samples")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "blocks" / "mismatch")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "linearity")
    args = parser.parse_args(arguments)

    try:
        folders = sample_folders(args.runs)
        samples = [read_sample(folder) for folder in folders]
        view = read_view(folders)
        table, worst_inl_seed, worst_dnl_seed = code_table(samples)
        lines = report(samples, view)
    except MeasureError as error:
        raise SystemExit(f"linearity: {error}") from None

    args.out.mkdir(parents=True, exist_ok=True)
    seeds = [seed for seed, _, _ in samples]
    write_codes(args.out / "linearity_codes.csv", table, args.runs, view, seeds, worst_inl_seed, worst_dnl_seed)
    (args.out / "linearity.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"table: {shown(args.out / 'linearity_codes.csv')}")


if __name__ == "__main__":
    main()
