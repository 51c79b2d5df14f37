# ==== post_step.py: settling, glitch, gate crossing, tail and bias ====

import numpy as np

from measure import settling
from measure.bench import cpu_figures, load
from measure.records import MeasureError, crossings, report

LINES   = [f"v(xdut.xcore.sw{side}{bit})" for side in "pn" for bit in range(7)]
TAILS   = ["tail6", "tail0"]          # a unit of bit 6's tail node, bit 0's
BIAS    = ["vbp", "vbc"]
SUPPLY  = "v(vdd)"                    # the DAC's VDD, written beside the lines so that the post needs no corner
STEPS   = {3: 6, 6: 9}                # edge of a full-scale step: the edge at which the code next changes
GLITCH  = 12                          # edge of 63 to 64
BEFORE  = 2e-9                        # record kept before an edge, s
LEVEL   = 1e-9                        # a level before an edge is the mean over this, s
LEAST   = 0.2                         # a full-scale step moves the output at least this (396 mV designed), V


def window(table, start, stop):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if inside.sum() < 4:
        raise MeasureError(f"too few points between {start * 1e9:g} and {stop * 1e9:g} ns")
    return inside


def gate_crossings(time, p, n):
    """(instants, voltages) at which two gate lines cross, interpolated between samples."""
    instants = crossings(time, p - n, 0.0, rising=True).tolist() + crossings(time, p - n, 0.0, rising=False).tolist()
    instants = np.sort(np.array(instants))
    return instants, np.interp(instants, time, p)


def excursions(table, node, edges, period, chosen):
    """(largest rise, largest fall) of a node from its level before each chosen edge, within the period after it."""
    rise = fall = 0.0
    for edge in chosen:
        before = float(table[node][window(table, edges[edge] - LEVEL, edges[edge])].mean())
        after = table[node][window(table, edges[edge], edges[edge] + period)]
        rise, fall = max(rise, float(after.max()) - before), max(fall, before - float(after.min()))
    return rise, fall


def measure(table, output, edges, played, period):
    """Every figure of the step bench, as {name: value}."""
    time = table["time"]
    if len(played) < 14 or [int(played[k]) for k in (2, 3, 5, 6, 11, 12)] != [0, 127, 127, 0, 63, 64]:
        raise MeasureError("the step stimulus does not hold 0 to 127 at edge 3, 127 to 0 at edge 6, 63 to 64 at edge 12")
    figures = {}

    # settling, each full-scale step over its hold
    worst, drift = 0.0, 0.0
    for edge, until in STEPS.items():
        inside = window(table, edges[edge] - BEFORE, edges[until])
        found, _, moved = settling.settle_time(time[inside], output[inside], edges[edge], 127, least_step=LEAST)
        figures[f"settle_ns_edge{edge}"] = found * 1e9
        worst, drift = max(worst, found), max(drift, moved)
    figures["settle_ns"] = worst * 1e9
    figures["settle_drift_lsb"] = drift

    # glitch, 63 to 64
    inside = window(table, edges[GLITCH] - BEFORE, edges[GLITCH] + period)
    impulse, net = settling.glitch_impulse(time[inside], output[inside], edges[GLITCH])
    figures["glitch_pvs"] = impulse * 1e12
    figures["glitch_net_pvs"] = net * 1e12

    # skew of bit 6 (Paidac design review, R4)
    lines = [gate_crossings(time, table[f"v(xdut.xcore.swp{bit})"], table[f"v(xdut.xcore.swn{bit})"]) for bit in range(7)]
    skew = 0.0
    for edge in (3, 6, GLITCH):
        moments = {}
        for bit, (instants, _) in enumerate(lines):
            found = instants[(instants >= edges[edge]) & (instants <= edges[edge] + period)]
            if len(found):
                moments[bit] = found[0]
        if 6 not in moments or len(moments) < 2:
            raise MeasureError(f"at edge {edge} bit 6 and the other bits do not all switch")
        skew = max(skew, max(abs(moments[6] - moment) for bit, moment in moments.items() if bit != 6))
    figures["skew_ps"] = skew * 1e12

    # gate crossing level (R1)
    levels = np.concatenate([voltages for _, voltages in lines])
    if len(levels) < 7:
        raise MeasureError(f"the gate lines crossed only {len(levels)} times; every bit switches in this run")
    figures["crossing_v"] = float(levels.max())

    # gates within the rails (Paidac design review, R21): the furthest any switch-gate line goes below VSS or above
    # VDD, sample by sample over the whole record
    supply = table[SUPPLY]
    below = max(float(-table[line].min()) for line in LINES)
    above = max(float((table[line] - supply).max()) for line in LINES)
    figures["rail_below_mv"], figures["rail_above_mv"] = below * 1e3, above * 1e3
    figures["rail_excursion_mv"] = max(below, above) * 1e3

    # tail rise and dip (R16), every edge
    every = range(1, len(edges) - 1)
    tails = [excursions(table, tail, edges, period, every) for tail in TAILS]
    figures["tail_rise_mv"] = max(rise for rise, _ in tails) * 1e3
    figures["tail_dip_mv"] = max(fall for _, fall in tails) * 1e3
    figures["tail_excursion_mv"] = max(figures["tail_rise_mv"], figures["tail_dip_mv"])

    # bias kick, full-scale steps
    for node in BIAS:
        rise, fall = excursions(table, node, edges, period, STEPS)
        figures[f"{node}_kick_mv"] = max(rise, fall) * 1e3
    figures["bias_kick_mv"] = max(figures[f"{node}_kick_mv"] for node in BIAS)
    return figures


def main():
    table, output, edges, played, settings = load("step.txt", "step", LINES + TAILS + BIAS + [SUPPLY])
    figures = measure(table, output, edges, played, settings["period_s"])
    report({**figures, **cpu_figures(table["time"], settings["period_s"])})


if __name__ == "__main__":
    main()
