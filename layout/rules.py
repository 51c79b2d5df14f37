# ======================================================================================================================
# rules.py: latch-up distance and wide-line spacing measured on a GDS
# ======================================================================================================================
import math
import sys
from pathlib import Path

import klayout.db as db

# ---- Kit layers (kit layer table, drawing purpose) -------------------------------------------------------------------
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# ---- Rules -----------------------------------------------------------------------------------------------------------
LU_B_UM = 20.0            # N+ outside an n-well within this of a substrate tie
# name, layer, line wider than (um), parallel run above (um), smallest space (um)
WIDE_RULES = [("m1_wide", "Metal1", 0.30, 1.0, 0.22)]
WIDE_RULES += [("m%d_wide" % n, "Metal%d" % n, 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [("m%d_wide10" % n, "Metal%d" % n, 10.0, 10.0, 0.60) for n in range(2, 6)]
WIDE_RULES += [("tm2_wide", "TopMetal2", 5.0, 50.0, 5.0)]
SEARCH = 4.0              # neighbours looked for this far beside a wide line (um), beyond every rule's space
CIRCLE_SIDES = 64         # inscribed polygon: a distance read from it is at most 0.12 % long


class RuleError(Exception):
    pass


def read(path):
    """Top cell's layers, flattened and merged, as {name: Region} in dbu; the layout's dbu in um; its name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RuleError("%s: no GDS" % path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError("%s: not a readable GDS (%s)" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError("%s: %d top cells, not one" % (path, len(tops)))
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise RuleError("%s: none of the kit's layers holds a shape" % path)
    return regions, layout.dbu, tops[0].name


def same_cell(name, netlist):
    """The netlist signed off (the sign-off's extraction) must hold the cell that the GDS draws."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RuleError("%s: no netlist" % netlist)
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return
    raise RuleError("%s: no subcircuit %s, the GDS's top cell" % (netlist, name))


def grown(region, distance):
    """Region grown by a Euclidean distance (dbu), by its Minkowski sum with an inscribed circle."""
    if distance <= 0:
        return region.dup()
    points = [db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(distance * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return region.minkowski_sum(db.Polygon(points)).merged()


# ---- LU.b ------------------------------------------------------------------------------------------------------------
def latchup(regions, dbu):
    """N+ areas outside the n-wells: (count, largest distance to a substrate tie in um or None, area beyond 20 um)."""
    active = regions["Activ"] - regions["GatPoly"]
    nplus = (active - regions["pSD"] - regions["NWell"]).merged()
    ties = ((active & regions["pSD"]) - regions["NWell"]).interacting(regions["Cont"]).merged()
    if nplus.is_empty():
        return 0, None, 0.0
    far = nplus - grown(ties, LU_B_UM / dbu) if not ties.is_empty() else nplus
    far_area = far.area() * dbu * dbu
    if ties.is_empty():
        return nplus.count(), math.inf, far_area
    low, high = 0, 1
    while not (nplus - grown(ties, high)).is_empty():
        low, high = high, high * 2
    while high - low > max(1, round(0.005 / dbu)):
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return nplus.count(), high * dbu, far_area


# ---- Space beside wide lines -----------------------------------------------------------------------------------------
def wide_space(region, dbu, wider_um, run_um):
    """(count of wide parts, smallest space in um beside them over a run above run_um, or None with no neighbour)."""
    half = round(wider_um / dbu / 2) + 1
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return 0, None
    pairs = wide.separation_check(region - wide, round(SEARCH / dbu), False, db.Metrics.Projection, None,
                                  round(run_um / dbu) + 1, None)
    spaces = [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]
    notches = wide.space_check(round(SEARCH / dbu), False, db.Metrics.Projection, None, round(run_um / dbu) + 1, None)
    spaces += [pair.distance() * dbu for pair in notches.each() if pair.distance() > 0]
    return wide.count(), (min(spaces) if spaces else None)


def measure(path, netlist=None):
    regions, dbu, name = read(path)
    if netlist is not None:
        same_cell(name, netlist)
    lines = []
    count, distance, far_area = latchup(regions, dbu)
    if count == 0:
        lines.append("LU.b: no N+ area outside an n-well, so no distance to measure")
    else:
        lines.append("lu_b_um = %.3f" % distance)
    lines.append("lu_b_far_um2 = %.4f" % far_area)
    for name, layer, wider, run, rule in WIDE_RULES:
        wide_count, space = wide_space(regions[layer], dbu, wider, run)
        if wide_count == 0:
            lines.append("%s: no %s line wider than %g um" % (name, layer, wider))
        elif space is None:
            lines.append("%s: %d %s lines wider than %g um, none with a neighbour within %g um over a run above %g um"
                         % (name, wide_count, layer, wider, SEARCH, run))
        else:
            lines.append("%s_space_um = %.3f" % (name, space))
            lines.append("%s_margin_um = %.3f" % (name, space - rule))
    return lines


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: rules.py LAYOUT.gds [EXTRACTED.spice]")
    try:
        print("\n".join(measure(*sys.argv[1:])))
    except RuleError as error:
        raise SystemExit("rules.py: %s" % error)
