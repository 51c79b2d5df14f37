#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------------------
# mismatch.py
# INL and DNL of fixed-seed mismatch samples
# ----------------------------------------------------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure.linearity import endpoint  # noqa: E402
from measure.records import MeasureError  # noqa: E402

BITS = 7
LIMIT_LSB = 0.5
CONFIG = "benches/blocks/blocks.toml"
BENCH = "array_units"


# ---- Reading a sample ------------------------------------------------------------------------------------------------

def read_units(path):
    """[(bit, current in A)] from the units.txt that the array_units bench writes with `show`."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the record does not exist")
    units, bit, pending = [], None, False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if words[:1] == ["bit"]:
            if pending:
                raise MeasureError(f"{path}: line {number}: bit {bit} has no current")
            if len(words) != 2 or not words[1].isdigit() or int(words[1]) >= BITS:
                raise MeasureError(f"{path}: line {number}: not a bit number: {line.strip()}")
            bit, pending = int(words[1]), True
        elif words[:1] == ["ids"]:
            if not pending:
                raise MeasureError(f"{path}: line {number}: a current with no bit before it")
            try:
                current = float(words[1])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}: line {number}: not a current: {line.strip()}") from None
            if not math.isfinite(current) or current <= 0:
                raise MeasureError(f"{path}: line {number}: a unit current must be positive: {current}")
            units.append((bit, current))
            pending = False
    if pending:
        raise MeasureError(f"{path}: bit {bit} has no current")
    counts = [sum(1 for unit_bit, _ in units if unit_bit == k) for k in range(BITS)]
    if counts != [2 ** k for k in range(BITS)]:
        raise MeasureError(f"{path}: units per bit {counts}, expected {[2 ** k for k in range(BITS)]}")
    return units


def read_seed(deck):
    match = re.search(r"^\.option.*\bseed=(\d+)", Path(deck).read_text(), re.M)
    if not match:
        raise MeasureError(f"{deck}: no seed option")
    return int(match.group(1))


# ---- Arithmetic ------------------------------------------------------------------------------------------------------

def bit_currents(units):
    """Each bit's current: the sum of its units'."""
    sums = np.zeros(BITS)
    for bit, current in units:
        sums[bit] += current
    return sums


def score(bits):
    """(INL of codes 0..127, DNL of codes 1..127), endpoint fit, of IOP - ION = 2 I(code) - I(127)."""
    codes = np.arange(2 ** BITS)
    on = (codes[:, None] >> np.arange(BITS)) & 1
    iop = on @ np.asarray(bits, dtype=float)
    inl, dnl, _ = endpoint(codes, 2 * iop - iop[-1], BITS)
    return inl, dnl


def summarise(samples):
    """(seed, value) of the worst sample of each figure, and mean + 3 sigma over samples, from [(seed, |INL|, |DNL|)]."""
    if len(samples) < 2:
        raise MeasureError("a spread needs at least two samples")
    inl = np.array([s[1] for s in samples])
    dnl = np.array([s[2] for s in samples])
    return {
        "worst_inl": (samples[int(np.argmax(inl))][0], float(inl.max())),
        "worst_dnl": (samples[int(np.argmax(dnl))][0], float(dnl.max())),
        "inl_3sigma": float(inl.mean() + 3 * inl.std(ddof=1)),
        "dnl_3sigma": float(dnl.mean() + 3 * dnl.std(ddof=1)),
    }


# ---- Run and report --------------------------------------------------------------------------------------------------

def simulate(samples, seed, jobs, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "typical", "--samples", str(samples),
               "--seed", str(seed), "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def main():
    parser = argparse.ArgumentParser(description="INL and DNL of fixed-seed mismatch samples")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int, default=20261224)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "blocks" / "mismatch")
    parser.add_argument("--scored", action="store_true", help="score the runs already in --out")
    args = parser.parse_args()

    runs = args.out / "runs"
    start = time.monotonic()
    if not args.scored:
        simulate(args.samples, args.seed, args.jobs, runs)
    elapsed = time.monotonic() - start
    folders = sorted((runs / "spec" / BENCH).glob("typical_sample_*"))
    if len(folders) != args.samples:
        raise SystemExit(f"{runs}: {len(folders)} sample runs, expected {args.samples}")

    rows = []
    for folder in folders:
        seed = read_seed(folder / "run.sp")
        units = read_units(folder / "units.txt")
        bits = bit_currents(units)
        inl, dnl = score(bits)
        currents = np.array([current for _, current in units])
        rows.append({
            "seed": seed, "full_scale_ua": 1e6 * bits.sum(),
            "sigma_unit_pct": 100 * currents.std(ddof=1) / currents.mean(),
            "inl_lsb": float(np.max(np.abs(inl))), "inl_code": int(np.argmax(np.abs(inl))),
            "dnl_lsb": float(np.max(np.abs(dnl))), "dnl_code": int(np.argmax(np.abs(dnl))) + 1,
        })
    summary = summarise([(row["seed"], row["inl_lsb"], row["dnl_lsb"]) for row in rows])
    misses = [row for row in rows if row["inl_lsb"] > LIMIT_LSB or row["dnl_lsb"] > LIMIT_LSB]

    columns = ["seed", "full_scale_ua", "sigma_unit_pct", "inl_lsb", "inl_code", "dnl_lsb", "dnl_code", "status"]
    lines = [",".join(columns)]
    for row in rows:
        row["status"] = "miss" if row in misses else "met"
        lines.append(",".join(f"{row[name]:.4f}" if isinstance(row[name], float) else str(row[name])
                              for name in columns))
    (args.out / "mismatch.csv").write_text("\n".join(lines) + "\n")

    report = [
        f"samples = {len(rows)}",
        f"seed = {args.seed}",
        f"simulation_s = {elapsed:.0f}",
        f"worst_inl_lsb = {summary['worst_inl'][1]:.4f} (seed {summary['worst_inl'][0]})",
        f"worst_dnl_lsb = {summary['worst_dnl'][1]:.4f} (seed {summary['worst_dnl'][0]})",
        f"inl_3sigma_lsb = {summary['inl_3sigma']:.4f}",
        f"dnl_3sigma_lsb = {summary['dnl_3sigma']:.4f}",
        f"sigma_unit_pct_mean = {np.mean([row['sigma_unit_pct'] for row in rows]):.3f}",
        f"misses = {len(misses)}" + "".join(f"\nmiss seed {row['seed']}: INL {row['inl_lsb']:.4f}, DNL "
                                            f"{row['dnl_lsb']:.4f} LSB" for row in misses),
    ]
    (args.out / "mismatch.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    print(f"table: {args.out / 'mismatch.csv'}")


if __name__ == "__main__":
    main()
