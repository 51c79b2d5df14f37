"""Post of the step bench: codes 0 (3 periods), 127 (3), 0 (3), 63 (3), 64 (4).

- settle_ns: the full-scale differential steps 0 to 127 (edge 3) and 127 to 0 (edge 6), each searched over the
  period after its CLK edge, the final level taken over the last 1 ns before the code changes again (three periods
  later); the worse of the two, from the CLK pin's 50 % point (measure/settling.py).
- glitch_pvs: the 63-to-64 transition (edge 12), over its period (measure/settling.py), in pV*s.
- skew_ps: at every edge where bit 6 switches with others (0 to 127, 127 to 0, 63 to 64), the largest distance
  between the instant at which bit 6's SWP and SWN cross and that of any other switching bit (Paidac design review
  R4: <= 5 ps at typical, <= 8 ps at any corner).
- crossing_v: the highest voltage at which a bit's SWP and SWN cross, over every bit and every transition of the run
  (Paidac design review R1: at or below 0.1 V, make before break).
- tail_rise_mv and tail_dip_mv: how far the tail node of a unit of bit 6 and of the unit of bit 0 rises above, and
  falls below, its level before each edge, within the period after it (a rise takes headroom from the current source
  and cascode; a dip, from the switch's overlap with its falling gate, takes it from the switch);
  tail_excursion_mv is the larger of the two.
- vbp_kick_mv, vbc_kick_mv, bias_kick_mv: the largest distance of VBP and of VBC from their level before the step,
  within the period after each full-scale step (edges 3 and 6); bias_kick_mv is the larger of the two.
"""

import numpy as np

from measure import settling
from measure.bench import load
from measure.records import MeasureError, crossings, say

LINES = [f"v(xdut.xcore.sw{side}{bit})" for side in "pn" for bit in range(7)]
TAILS = ["v(xdut.xcore.xarray.xb6[0].tail)", "v(xdut.xcore.xarray.xb0.tail)"]
BIAS = ["v(xdut.xcore.vbp)", "v(xdut.xcore.vbc)"]
STEPS = {3: 6, 6: 9}  # edge of a full-scale step: the edge at which the code next changes
GLITCH = 12
FINAL = 1e-9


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


def main():
    table, output, edges, played, period = load("step.txt", "step", LINES + TAILS + BIAS)
    time = table["time"]
    if [int(played[k]) for k in (2, 3, 5, 6, 11, 12)] != [0, 127, 127, 0, 63, 64]:
        raise MeasureError("the step stimulus does not hold 0 to 127 at edge 3, 127 to 0 at edge 6, 63 to 64 at edge 12")
    worst = 0.0
    for edge, until in STEPS.items():
        final_window = window(table, edges[until] - FINAL, edges[until])
        final = float(output[final_window].mean())
        inside = window(table, edges[edge] - 2e-9, edges[edge] + period)
        found, lsb = settling.settle_time(time[inside], output[inside], edges[edge], 127, final=final)
        say(f"settle_ns_edge{edge}", found * 1e9)
        worst = max(worst, found)
    say("settle_ns", worst * 1e9)
    inside = window(table, edges[GLITCH] - 2e-9, edges[GLITCH] + period)
    say("glitch_pvs", settling.glitch_impulse(time[inside], output[inside], edges[GLITCH]) * 1e12)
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
    say("skew_ps", skew * 1e12)
    levels = np.concatenate([voltages for _, voltages in lines])
    if len(levels) < 7:
        raise MeasureError(f"the gate lines crossed only {len(levels)} times; every bit switches in this run")
    say("crossing_v", float(levels.max()))
    rise = dip = 0.0
    for tail in TAILS:
        for edge in range(1, len(edges) - 1):
            before = float(table[tail][window(table, edges[edge] - 1e-9, edges[edge])].mean())
            after = table[tail][window(table, edges[edge], edges[edge] + period)]
            rise, dip = max(rise, float(after.max()) - before), max(dip, before - float(after.min()))
    say("tail_rise_mv", rise * 1e3)
    say("tail_dip_mv", dip * 1e3)
    say("tail_excursion_mv", max(rise, dip) * 1e3)
    kicks = []
    for node, name in zip(BIAS, ("vbp_kick_mv", "vbc_kick_mv")):
        kick = 0.0
        for edge in STEPS:
            before = float(table[node][window(table, edges[edge] - 1e-9, edges[edge])].mean())
            after = table[node][window(table, edges[edge], edges[edge] + period)]
            kick = max(kick, float(np.max(np.abs(after - before))))
        say(name, kick * 1e3)
        kicks.append(kick)
    say("bias_kick_mv", max(kicks) * 1e3)


if __name__ == "__main__":
    main()
