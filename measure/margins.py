# ==== margins.py: current-cell saturation margins, found by nets ====
# The extracted array renumbers its devices and flattens its inner nets (Paidac design review, R11), so no device
# is named here: each sg13_lv_pmos of the array is classed by the nets on its terminals, and dummies, with every
# terminal on VDD, class as nothing.

import re
import sys

from measure.bench import ROOT, command_deck, run_folder, run_ngspice, signoff_cells
from measure.records import MeasureError, say

DECK = ROOT / "benches" / "margins.sp"
ARRAY = "paidac_array"
DEVICE = "sg13_lv_pmos"
UNITS = 127
UNIT_WIDTH = 4e-6
HELD = 0.20
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ---- Netlist --------------------------------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def subcircuits(text):
    """{name: (ports, [(instance, nodes, cell, parameters)])} of a SPICE netlist, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = cells.setdefault(words[1].lower(), (ports, []))[1]
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current.append((words[0].lower(), nodes[:-1], nodes[-1].lower(), parameters))
    return cells


def flatten(cells, name, prefix="", nets=None):
    """[(device path below the array, (d, g, s, b) as the array's nets, width)] of every sg13_lv_pmos in `name`."""
    if name not in cells:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    ports, instances = cells[name]
    nets = nets or {port: port for port in ports}
    found = []
    for instance, nodes, cell, parameters in instances:
        mapped = [nets[node] if node in nets else f"{prefix}{node}" for node in nodes]
        if cell == DEVICE:
            if len(mapped) != 4:
                raise MeasureError(f"{prefix}{instance}: a {DEVICE} with {len(mapped)} terminals")
            width = number(parameters.get("w", "0")) * number(parameters.get("m", "1"))
            found.append((f"{prefix}{instance}", tuple(mapped), width))
        elif cell in cells:
            inner_ports = cells[cell][0]
            if len(inner_ports) != len(mapped):
                raise MeasureError(f"{prefix}{instance}: {len(mapped)} nodes on {cell}, which has {len(inner_ports)} ports")
            found += flatten(cells, cell, f"{prefix}{instance}.", dict(zip(inner_ports, mapped)))
    return found


def conducting(devices):
    """{kind: [device path]} of the current sources, cascodes and IOP switches, checked against 127 units."""
    kinds = {"cs": [], "cc": [], "sw": []}
    switch_width = 0.0
    for path, (drain, gate, source, _), width in devices:
        gate = gate.upper()
        if gate == "VBP":
            kinds["cs"].append(path)
        elif gate == "VBC":
            kinds["cc"].append(path)
        elif re.fullmatch(r"SWP[0-6]", gate) and "IOP" in (drain.upper(), source.upper()):
            kinds["sw"].append(path)
            switch_width += width
    for kind in ("cs", "cc"):
        if len(kinds[kind]) != UNITS:
            raise MeasureError(f"the array holds {len(kinds[kind])} devices of kind {kind}, not one in each of {UNITS} units")
    if not kinds["sw"] or abs(switch_width - UNITS * UNIT_WIDTH) > 1e-4 * UNITS * UNIT_WIDTH:
        raise MeasureError(f"the IOP switches add up to {switch_width * 1e6:.1f} um of width, not {UNITS} x 4 um")
    return kinds


# ---- Simulation -----------------------------------------------------------------------------------------------------

def deck(kinds, header, netlist):
    """The bench's deck with absolute includes, the header, the cells and one `show` a device."""
    title, body = command_deck(DECK, header, netlist)
    shows = [f"show n.xdut.xarray.{path}.n{DEVICE} : vds vdss gds ids >> margins.txt"
             for kind in ("cs", "cc", "sw") for path in kinds[kind]]
    return "\n".join([title, body, ".control", "run", *shows, ".endc", ".end", ""])


def shown(path):
    """[(device name as ngspice printed it, {vds, vdss, gds, ids})] from `show` blocks, in the order asked."""
    if not path.is_file():
        raise MeasureError(f"{path}: the simulation wrote no margins")
    found = []
    for block in re.split(r"\n\s*\n", path.read_text()):
        fields = {}
        for line in block.splitlines():
            words = line.split()
            if len(words) == 2 and words[0] in ("device", "vds", "vdss", "gds", "ids"):
                fields[words[0]] = words[1]
        if not block.strip():
            continue
        if set(fields) != {"device", "vds", "vdss", "gds", "ids"}:
            raise MeasureError(f"{path}: a block without device, vds, vdss, gds and ids: {block.strip()[:160]}")
        try:
            found.append((fields.pop("device").lower(), {key: float(value) for key, value in fields.items()}))
        except ValueError:
            raise MeasureError(f"{path}: a value of a device is not a number: {block.strip()[:160]}") from None
    return found


def figures(kinds, values):
    """{name: value} of the margins (mV), the tail voltage and the current sources' largest gds / I.

    ngspice cuts a long device name short in `show`, so the blocks are taken in the order asked, each checked to
    begin the name asked for.
    """
    asked = [(kind, f"n.xdut.xarray.{path}.n{DEVICE}") for kind in ("cs", "cc", "sw") for path in kinds[kind]]
    if len(values) != len(asked):
        raise MeasureError(f"ngspice showed {len(values)} devices of the {len(asked)} asked for")
    rows = {kind: [] for kind in kinds}
    for (kind, name), (printed, row) in zip(asked, values):
        if not name.startswith(printed) or len(printed) < 8:
            raise MeasureError(f"ngspice showed {printed} where {name} was asked for")
        rows[kind].append(row)
    result = {}
    for kind in kinds:
        result[f"{kind}_margin_mv"] = min(row["vds"] - row["vdss"] for row in rows[kind]) * 1e3
    result["sat_margin_mv"] = min(result[f"{kind}_margin_mv"] for kind in kinds)
    result["tail_v"] = HELD + max(abs(row["vds"]) for row in rows["sw"])
    if any(row["ids"] == 0 for row in rows["cs"]):
        raise MeasureError("a current source carries no current")
    result["cs_gds_per_i"] = max(abs(row["gds"] / row["ids"]) for row in rows["cs"])
    return result


def main():
    folder = run_folder()
    header, netlist = signoff_cells()
    devices = flatten(subcircuits(netlist.read_text()), ARRAY)
    kinds = conducting(devices)
    (folder / "margins.sp").write_text(deck(kinds, header, netlist))
    run_ngspice(folder, "margins.sp")
    for name, value in figures(kinds, shown(folder / "margins.txt")).items():
        say(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
