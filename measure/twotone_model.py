# ==== twotone_model.py: two-tone intermodulation of the model ====
# The Verilator model plays the twotone case (tests/cases/twotone.codes) with the model bench's parameters on the
# sfdr bench's grid, 32 points a period over the record's 128 periods, and the two-tone post's own measure gives its
# IMD2, IMD3, tones' levels and SFDR. Given the transistors' run folder of long.toml's twotone bench, the
# transistors' figures, from their record by the same measure, are printed beside the model's and the codes'.

import argparse
import sys
from pathlib import Path

from measure import model_bench, post_twotone
from measure.bench import load_ended
from measure.records import MeasureError, report

# name, unit, and the codes' own figure (their ceiling) where they have one
FIGURES = [("imd2_dbc", "dBc", "imd2_codes_dbc"), ("imd3_dbc", "dBc", "imd3_codes_dbc"), ("imd2_bin", "", None),
           ("imd3_bin", "", None), ("tone1_mv", "mV", None), ("tone2_mv", "mV", None),
           ("sfdr_db", "dB", "sfdr_codes_db"), ("spur_bin", "", None)]


def model_figures(parameters, folder):
    """{figure: value} of the model playing the twotone case, by the two-tone post's measure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(parameters).is_file():
        raise MeasureError(f"{parameters}: the model's parameters do not exist (the model bench writes them)")
    played, settings, record = model_bench.play(folder, parameters, post_twotone.NAME, points=post_twotone.POINTS)
    settling, periods, first, second = post_twotone.twotone_settings(settings)
    codes = played[settling:settling + periods]
    post_twotone.check_twotone(codes, first, second, periods)
    return post_twotone.measure(record, codes, first, second, periods // 2)


def transistor_figures(run, vdd):
    """{figure: value} of the transistors' run folder of the twotone bench, by the two-tone post's measure."""
    table, output, edges, played, settings = load_ended(run, vdd, f"{post_twotone.NAME}.txt", post_twotone.NAME)
    record, codes, first, second, periods = post_twotone.record_of(table, output, edges, played, settings)
    return post_twotone.measure(record, codes, first, second, periods // 2)


def side_by_side(transistors, model):
    """The table's lines: figure, transistors, model, codes."""
    lines = [f"{'figure':10s} {'unit':4s} {'transistors':>12s} {'model':>10s} {'codes':>10s}"]
    for name, unit, ceiling in FIGURES:
        codes = f"{model[ceiling]:10.2f}" if ceiling else f"{'':10s}"
        lines.append(f"{name:10s} {unit:4s} {transistors[name]:12.2f} {model[name]:10.2f} {codes}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="IMD2, IMD3 and SFDR of the model playing the two tones")
    parser.add_argument("--params", type=Path, required=True, help="the model bench's paidac.params")
    parser.add_argument("--out", type=Path, required=True, help="folder for the model's record and log")
    parser.add_argument("--transistors", type=Path, help="run folder of long.toml's twotone bench, to set beside")
    parser.add_argument("--vdd", type=float, default=1.2, help="the transistors' supply, for the clock's mid level")
    args = parser.parse_args()
    model = model_figures(args.params, args.out)
    report(model)
    if args.transistors:
        transistors = transistor_figures(args.transistors.resolve(), args.vdd)
        print(f"---- two tones at the model's parameters {args.params} and the transistors' run {args.transistors}")
        print("\n".join(side_by_side(transistors, model)))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"two-tone model: {error}", file=sys.stderr)
        sys.exit(1)
