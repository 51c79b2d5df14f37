# ==== post_sfdr.py: SFDR and analog spur level of a tone ====

import sys

import numpy as np

from measure import spectrum
from measure.bench import cpu_figures, load
from measure.records import MeasureError, report

POINTS = 32   # resampling points a clock period


def tone_settings(settings):
    """(settling periods, record periods, cycles) that the stimulus's generator wrote beside its codes."""
    if not {"settling", "periods", "cycles"} <= settings.keys():
        raise MeasureError("the tone's codes name no settling, periods and cycles")
    settling, periods = int(settings["settling"]), int(settings["periods"])
    if settling != settings["settling"] or periods != settings["periods"] or settling < 1 or periods < 8:
        raise MeasureError(f"{settings['settling']:g} settling periods and {settings['periods']:g} record periods are "
                           "not whole counts")
    return settling, periods, settings["cycles"]


def measure(table, output, edges, played, settings, figure):
    """{figure: SFDR, ...} of the record of a tone bench, after its coherence is checked."""
    settling, periods, cycles = tone_settings(settings)
    period = settings["period_s"]
    if len(played) < settling + periods + 1:
        raise MeasureError(f"the stimulus's {len(played)} codes hold no {settling} settling, {periods} record "
                           "periods and the edge that ends them")

    # coherence
    codes = played[settling:settling + periods]
    spectrum.check_tone(codes, cycles, periods)
    spectrum.check_clock(edges[settling:settling + periods + 1], period, POINTS)

    # spectrum
    record = spectrum.resample(table["time"], output, edges[settling], period, periods, POINTS)
    found, spur = spectrum.sfdr(record, int(cycles), periods // 2)
    level, analog_bin, parameters = spectrum.analog_spur(record, codes, POINTS, int(cycles), periods // 2)
    gain, offset, delay, pole = parameters
    figures = {figure:            found,
               "spur_bin":        float(spur),
               "analog_spur_dbc": level,
               "analog_spur_bin": float(analog_bin),
               "fit_delay_ns":    delay * period * 1e9,
               "fit_pole_ns":     pole * period * 1e9,
               "fit_lsb_mv":      gain * 1e3}

    # toggle cost: the residue's area a period against the units each bit toggles (Paidac architecture, Switch drive)
    costs, _ = spectrum.toggle_cost(spectrum.residue(record, codes, POINTS, parameters), codes, POINTS, period)
    for bit, cost in enumerate(costs):
        figures[f"toggle_cost_bit{bit}_pvs"] = cost * 1e12
    figures["toggle_cost_pvs"] = float(np.max(np.abs(costs))) * 1e12
    return figures


def main(arguments):
    # 7 (sfdr.txt, sfdr_tone7, sfdr_db) or another tone's cycles, e.g. 31 (sfdr31.txt, sfdr_tone31, sfdr31_db)
    if len(arguments) > 1 or (arguments and not arguments[0].isdigit()):
        raise MeasureError(f"usage: python3 -m measure.post_sfdr [CYCLES]; not {' '.join(arguments)}")
    cycles = int(arguments[0]) if arguments else 7
    name = "sfdr" if cycles == 7 else f"sfdr{cycles}"
    table, output, edges, played, settings = load(f"{name}.txt", f"sfdr_tone{cycles}")
    if settings.get("cycles") != cycles:
        raise MeasureError(f"sfdr_tone{cycles}.codes holds a tone of {settings.get('cycles')} cycles, not {cycles}")
    figures = measure(table, output, edges, played, settings, f"{name}_db")
    report({**figures, **cpu_figures(table["time"], settings["period_s"])})


if __name__ == "__main__":
    main(sys.argv[1:])
