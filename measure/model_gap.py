# ==== model_gap.py: what the model lacks against the transistors ====
# The transistors' record of an sfdr run and the model's record of the same tone, on the same grid, are subtracted;
# the largest bin of the difference, DC to fs/2 with the tone's bin left out, relative to the transistors' tone, is
# what the model lacks (Paidac design review, R3: below -67 dBc at typical).

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import spectrum
from measure.records import MeasureError

POINTS = 32


def lack(transistors, model, tone_bin, last_bin):
    """(level in dBc, bin) of the largest bin of transistors less model, the tone's bin left out."""
    transistors, model = np.asarray(transistors, dtype=float), np.asarray(model, dtype=float)
    if transistors.shape != model.shape:
        raise MeasureError(f"the records hold {transistors.size} and {model.size} samples")
    tone = spectrum.spectrum(transistors)[tone_bin]
    return spectrum.largest_spur(transistors - model, tone, tone_bin, last_bin)


def transistor_record(folder, cycles):
    """(record, played codes, settings) of an sfdr bench's run folder, resampled as its post does."""
    from measure.bench import load
    name = "sfdr" if cycles == 7 else f"sfdr{cycles}"
    os.environ["SIGNOFF_DIR"] = str(folder)
    table, output, edges, played, settings = load(f"{name}.txt", f"sfdr_tone{cycles}")
    settling, periods = int(settings["settling"]), int(settings["periods"])
    record = spectrum.resample(table["time"], output, edges[settling], settings["period_s"], periods, POINTS)
    return record, played, settings


def main():
    parser = argparse.ArgumentParser(description="The model's record less the transistors', on the sfdr grid")
    parser.add_argument("--transistors", type=Path, required=True, help="run folder of the sfdr bench")
    parser.add_argument("--model", type=Path, required=True, help="run folder of the model bench (paidac.params)")
    parser.add_argument("--cycles", type=int, default=7)
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply, for the clock's mid level")
    args = parser.parse_args()
    os.environ["SIGNOFF_VDD"] = str(args.vdd)

    from measure import model_bench
    record, played, settings = transistor_record(args.transistors, args.cycles)
    parameters = args.model / "paidac.params"
    if not parameters.is_file():
        raise MeasureError(f"{parameters} does not exist")
    _, _, model = model_bench.play(args.model, parameters, f"sfdr_tone{args.cycles}")
    last = int(settings["periods"]) // 2
    level, found = lack(record, model, args.cycles, last)
    print(f"sfdr_transistors_db = {spectrum.sfdr(record, args.cycles, last)[0]:.6g}")
    print(f"sfdr_model_db = {spectrum.sfdr(model, args.cycles, last)[0]:.6g}")
    print(f"lack_dbc = {level:.6g}")
    print(f"lack_bin = {found}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model gap: {error}", file=sys.stderr)
        sys.exit(1)
