"""Post of the rout bench (Paidac design review R7, R8).

The deck clocks code 127 into paidac_core from a defined latch state (code 0 first), then holds CLK low, holds ION at
0.20 V and IOP at 0.19 V for 2 us (the bias recovers from the clocking's kick), steps IOP to 0.21 V, back to 0.19 V,
and ends with IOP at 0.20 V, where it writes each current-cell device's Vds and Vdsat (ngspice `show`, PSP's vdss) to
margins.txt.

rout_kohm = 20 mV / (I(IOP) at 0.19 V, the mean of the plateaus before and after, less I(IOP) at 0.21 V) is printed
only when every switch gate sits within 50 mV of its rail (SWP<k> at VSS, SWN<k> at VDD: the code is really 127 and no latch is metastable) and I(IOP) is
508 uA +- 5 %; otherwise the post fails and says why. The margins are printed as the smallest Vds - Vdsat of each
kind of device over the 127 units (cs_margin_mv, cc_margin_mv, sw_margin_mv for the conducting switch) and of all
three (sat_margin_mv), with the unit that sets each, and the highest tail voltage (tail_v).
"""

import re

from measure.bench import run_folder, vdd
from measure.records import MeasureError, read_table, say

LINES = [f"v(xdut.sw{side}{bit})" for side in "pn" for bit in range(7)]
BEFORE, HIGH, AFTER = (1.9e-6, 2.0e-6), (2.15e-6, 2.25e-6), (2.4e-6, 2.5e-6)
FULL_SCALE = 508e-6


def mean(table, name, window):
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    if inside.sum() < 2:
        raise MeasureError(f"too few points of {name} between {window[0] * 1e9:g} and {window[1] * 1e9:g} ns")
    return float(table[name][inside].mean())


def margins(path):
    """[(device, vds - vdss in V, vds in V)] in the order that the deck's `show` commands wrote them."""
    if not path.is_file():
        raise MeasureError(f"{path}: the deck wrote no margins")
    found = []
    for block in re.split(r"\n\s*\n", path.read_text()):
        fields = dict(re.findall(r"(?m)^\s*(device|vds|vdss)\s+(\S+)", block))
        if not fields:
            continue
        if not {"device", "vds", "vdss"} <= fields.keys():
            raise MeasureError(f"{path}: a block without device, vds and vdss: {block.strip()[:120]}")
        try:
            found.append((fields["device"], float(fields["vds"]) - float(fields["vdss"]), float(fields["vds"])))
        except ValueError:
            raise MeasureError(f"{path}: vds or vdss of {fields['device']} is not a number") from None
    return found


def main():
    folder = run_folder()
    table = read_table(folder / "rout.txt", ["time", "i(viop)", *LINES])
    supply = vdd()
    gates = {name: table[name][table["time"] >= BEFORE[0]] for name in LINES}
    wrong = [f"{name} reaches {values.max() if 'swp' in name else values.min():.3f} V" for name, values in gates.items()
             if ("swp" in name and values.max() > 0.05) or ("swn" in name and values.min() < supply - 0.05)]
    before, after = mean(table, "i(viop)", BEFORE), mean(table, "i(viop)", AFTER)
    low, high = (before + after) / 2, mean(table, "i(viop)", HIGH)
    say("drift_na", (after - before) * 1e9)
    say("iop_ua", (low + high) / 2 * 1e6)
    devices = margins(folder / "margins.txt")
    if len(devices) != 3 * 127:
        raise MeasureError(f"margins.txt holds {len(devices)} devices, not the 127 units' 3 conducting devices")
    kinds = {"cs": devices[0::3], "cc": devices[1::3], "sw": devices[2::3]}
    for kind, rows in kinds.items():
        worst = min(range(len(rows)), key=lambda i: rows[i][1])  # (device, margin, vds)
        say(f"{kind}_margin_mv", rows[worst][1] * 1e3)
        say(f"{kind}_margin_unit", float(worst))
    say("sat_margin_mv", min(value for _, value, _ in devices) * 1e3)
    # The tail sits one conducting switch's Vds above IOP, which the deck holds at 0.20 V when it asks.
    say("tail_v", 0.20 + max(vds for _, _, vds in kinds["sw"]))
    if wrong:
        raise MeasureError("no rout: switch gates away from their rails (code 127 not held): " + "; ".join(wrong[:4]))
    if abs((low + high) / 2 - FULL_SCALE) > 0.05 * FULL_SCALE:
        raise MeasureError(f"no rout: I(IOP) is {(low + high) / 2 * 1e6:.1f} uA, outside 508 uA +- 5 %")
    if low <= high:
        raise MeasureError(f"no rout: I(IOP) did not fall as IOP rose ({low * 1e6:.4f} to {high * 1e6:.4f} uA)")
    say("rout_kohm", 0.02 / (low - high) / 1e3)


if __name__ == "__main__":
    main()
