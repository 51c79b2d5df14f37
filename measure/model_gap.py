# ==== model_gap.py: what the model lacks against the transistors ====
# The transistors' record of an sfdr run (the sfdr bench's 7-in-128 tone, or long.toml's sfdr31 at 31 in 128) and the
# model's record of the same tone, on the same grid, are subtracted; the largest bin of the difference, DC to fs/2
# with the tone's bin left out, relative to the transistors' tone, is what the model lacks (Paidac design review, R3:
# below -67 dBc at typical). Beside it, each record's SFDR and analog spur level, by the sfdr post's own measure
# (Paidac design review, R22: the model against the transistors at 31 in 128 on both).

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


def gap(transistors, model, cycles):
    """{figure: value} of the transistors' run folder against the model bench's run folder, at a tone of `cycles`."""
    from measure import model_bench
    record, played, settings = transistor_record(transistors, cycles)
    parameters = model_bench.finished_run(model)
    model_played, model_settings, modelled = model_bench.play(model, parameters, f"sfdr_tone{cycles}")
    settling, periods = int(settings["settling"]), int(settings["periods"])
    codes = played[settling:settling + periods]
    if list(model_played[settling:settling + periods]) != list(codes):
        raise MeasureError("the transistors and the model did not play the same codes")
    last = periods // 2
    level, found = lack(record, modelled, cycles, last)
    figures = {}
    for source, samples in (("transistors", record), ("model", modelled)):
        figures[f"sfdr_{source}_db"] = spectrum.sfdr(samples, cycles, last)[0]
        spur, spur_bin, _ = spectrum.analog_spur(samples, codes, POINTS, cycles, last)
        figures[f"analog_spur_{source}_dbc"] = spur
        figures[f"analog_spur_{source}_bin"] = spur_bin
    figures["lack_dbc"] = level
    figures["lack_bin"] = found
    return figures


def main():
    parser = argparse.ArgumentParser(description="The model's record less the transistors', on the sfdr grid")
    parser.add_argument("--transistors", type=Path, required=True,
                        help="run folder of the sfdr bench (7 cycles) or of long.toml's sfdr31 bench (31)")
    parser.add_argument("--model", type=Path, required=True, help="run folder of the model bench (paidac.params)")
    parser.add_argument("--cycles", type=int, default=7, choices=(7, 31), help="the tone: cycles in 128 periods")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply, for the clock's mid level")
    args = parser.parse_args()
    os.environ["SIGNOFF_VDD"] = str(args.vdd)
    for name, value in gap(args.transistors, args.model, args.cycles).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model gap: {error}", file=sys.stderr)
        sys.exit(1)
