# ======================================================================================================================
# coupling.py: switch-gate, bias and output line coupling and load in the extracted array
# ======================================================================================================================
import re
import sys
from pathlib import Path

EXTRACTED = "build/extracted/paidac_array.spice"
CELL = "paidac_array"
# Each track's coupling to IOP less ION, and to VBP, VBC (Paidac architecture, Layout; Paidac design review, R12)
BUDGET_FF = 0.5
GATE_FF = 5.1             # one unit's switch gate seen by its driver, off (paidac_unit schematic, typical)
UNIT_LOAD_FF = 5.4        # the unit load that paidac_latch counts NW in: a switch gate's full-swing charge / VDD
                          # (paidac_unit schematic, typical); NW = wire / UNIT_LOAD_FF is the core's cline / 5.4
UNIT_WIDTH = 4e-6         # a switch's total width; the extraction splits it into fingers
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18, "": 1.0}
LINES = ["SW%s%d" % (side, bit) for bit in range(7) for side in "PN"]
OUTPUTS = ("IOP", "ION")
BIAS = ("VBP", "VBC")
# Each bias line's coupling to IOP and ION together, and IOP less ION over both (Paidac architecture, Layout): 0.2 V on
# 2 fF into VBP's 12 pF moves it 0.03 mV
BIAS_BUDGET_FF = 2.0
BIAS_BALANCE_FF = 0.5
# Each output's capacitance in all, IOP against ION, and IOP to ION (Paidac architecture, Layout)
OUTPUT_BUDGET_FF = 200.0
OUTPUT_IMBALANCE_PCT = 2.0
OUTPUT_COUPLING_FF = 10.0
# Switch drive on drawn geometry (Paidac architecture; Paidac design review, R19 to R21): lines of different bits,
# the two lines of a pair, and the pair's capacitance, wire and gates
BIT_COUPLING_FF = 0.5
PAIR_MISMATCH_PCT = 2.0
PAIR_COUPLING_PCT = 4.0


class ExtractError(Exception):
    pass


# ---- Reading ---------------------------------------------------------------------------------------------------------
def number(text, where):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ExtractError("%s: '%s' is not a number" % (where, text))
    unit = match.group(2).lower()
    scale = SUFFIX["meg"] if unit.startswith("meg") else SUFFIX.get(unit[:1])
    if scale is None:
        raise ExtractError("%s: '%s' has an unknown scale" % (where, text))
    return float(match.group(1)) * scale


def statements(path):
    """(line number, words) of each statement, continuations joined, comments dropped."""
    found = []
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ExtractError("%s: not a text netlist" % path)
    for index, line in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip()  # '$' inside a name is no comment
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ExtractError("%s:%d: a continuation with nothing before it" % (path, index))
            found[-1] = (found[-1][0], found[-1][1] + line[1:].split())
        else:
            found.append((index, line.split()))
    return found


def read(path):
    """Capacitors {(net, net): F} and switch width on each gate net {net: m} of the extracted array."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError("%s: no extracted netlist (run `signoff extract signoff/paidac_array.toml %s`)"
                           % (path, CELL))
    caps, gates = {}, {}
    opened = closed = False
    for index, words in statements(path):
        where = "%s:%d" % (path, index)
        kind = words[0].lower()
        if kind == ".subckt":
            if opened or len(words) < 2 or words[1] != CELL:
                raise ExtractError("%s: expected one subcircuit %s" % (where, CELL))
            opened = True
        elif kind == ".ends":
            closed = opened
        elif not opened or closed:
            raise ExtractError("%s: a statement outside subcircuit %s" % (where, CELL))
        elif kind[0] == "c":
            if len(words) < 4:
                raise ExtractError("%s: a capacitor without two nets and a value" % where)
            key = tuple(sorted(words[1:3]))
            caps[key] = caps.get(key, 0.0) + number(words[3], where)
        elif kind[0] == "x":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) != 5 or "w" not in params:
                raise ExtractError("%s: a device without four nets, a model and a width" % where)
            if nets[4] == "sg13_lv_pmos":
                gates[nets[1]] = gates.get(nets[1], 0.0) + number(params["w"], where)
        elif kind[0] != "r" or len(words) < 4:
            raise ExtractError("%s: '%s' is no statement of an extracted netlist" % (where, words[0]))
    if not closed:
        raise ExtractError("%s: no complete subcircuit %s (cut short?)" % (path, CELL))
    if not caps:
        raise ExtractError("%s: no capacitor: not an extraction with capacitance" % path)
    for net in OUTPUTS:
        if not any(net in pair for pair in caps):
            raise ExtractError("%s: no capacitance on %s" % (path, net))
    return caps, gates


# ---- Figures ---------------------------------------------------------------------------------------------------------
def between(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0) * 1e15


def table(path):
    """Per line: (name, IOP less ION, VBP, VBC, wire, units, wire + gates), capacitances in fF."""
    caps, gates = read(path)
    rows = []
    for line in LINES:
        wire = sum(value for pair, value in caps.items() if line in pair) * 1e15
        units = gates.get(line, 0.0) / UNIT_WIDTH
        if wire == 0 or units == 0:
            raise ExtractError("%s: net %s has no capacitance or no switch gate" % (path, line))
        rows.append((line, between(caps, line, "IOP") - between(caps, line, "ION"), between(caps, line, "VBP"),
                     between(caps, line, "VBC"), wire, units, wire + units * GATE_FF))
    return rows


def worst(rows):
    """(line, IOP less ION) of the largest imbalance in size, (line, fF) of the largest coupling to VBP or VBC."""
    imbalance = max(rows, key=lambda row: abs(row[1]))
    bias = max(rows, key=lambda row: max(row[2], row[3]))
    return (imbalance[0], imbalance[1]), (bias[0], max(bias[2], bias[3]))


def bias_table(path):
    """Per bias line: (name, to IOP, to ION), capacitances in fF."""
    caps, _ = read(path)
    rows = []
    for line in BIAS:
        if not any(line in pair for pair in caps):
            raise ExtractError("%s: no capacitance on %s" % (path, line))
        rows.append((line, between(caps, line, "IOP"), between(caps, line, "ION")))
    return rows


def bias_worst(rows):
    """(line, fF) of the bias line coupling most to IOP and ION together; IOP less ION summed over the bias lines."""
    line = max(rows, key=lambda row: row[1] + row[2])
    return (line[0], line[1] + line[2]), sum(row[1] - row[2] for row in rows)


def outputs(path):
    """(IOP in all, ION in all, IOP to ION), capacitances in fF."""
    caps, _ = read(path)
    iop, ion = (sum(value for pair, value in caps.items() if net in pair) * 1e15 for net in OUTPUTS)
    return iop, ion, between(caps, "IOP", "ION")


def output_figures(iop, ion, coupling):
    """(larger output fF, IOP against ION in % of the smaller, coupling fF)."""
    if min(iop, ion) <= 0:
        raise ExtractError("an output without capacitance: IOP %.3f fF, ION %.3f fF" % (iop, ion))
    return max(iop, ion), 100.0 * abs(iop - ion) / min(iop, ion), coupling


def bit_of(line):
    return int(line[3:])


def switch_figures(path):
    """((a, b, fF) of the largest coupling between lines of different bits, (bit, %) of the largest pair mismatch,
    (line, %) of the largest coupling of a line to its partner over the line's capacitance); line capacitance is wire
    plus gates, as table() gives it."""
    caps, _ = read(path)
    total = {row[0]: row[6] for row in table(path)}
    cross = [(a, b, value * 1e15) for (a, b), value in caps.items()
             if a in total and b in total and bit_of(a) != bit_of(b)]
    merged = {}
    for a, b, value in cross:
        merged[(a, b)] = merged.get((a, b), 0.0) + value
    worst_cross = max(((a, b, v) for (a, b), v in merged.items()), key=lambda item: item[2],
                      default=("none", "none", 0.0))
    mismatch = []
    coupling = []
    for bit in range(7):
        p, n = total["SWP%d" % bit], total["SWN%d" % bit]
        mismatch.append((bit, 100.0 * abs(p - n) / ((p + n) / 2)))
        pair = between(caps, "SWP%d" % bit, "SWN%d" % bit)
        coupling += [("SWP%d" % bit, 100.0 * pair / p), ("SWN%d" % bit, 100.0 * pair / n)]
    return (worst_cross, max(mismatch, key=lambda item: item[1]), max(coupling, key=lambda item: item[1]))


def main(path):
    rows = table(path)
    print("%-5s %11s %8s %8s %8s %6s %9s %6s" % ("line", "IOP-ION fF", "VBP fF", "VBC fF", "wire fF", "units",
                                               "line fF", "NW"))
    for line, imbalance, vbp, vbc, wire, units, total in rows:
        print("%-5s %11.3f %8.3f %8.3f %8.2f %6.0f %9.2f %6.2f" % (line, imbalance, vbp, vbc, wire, units, total,
                                                                  wire / UNIT_LOAD_FF))
    print("line capacitance per bit, fF: wire and gates (wire alone); gates at %.1f fF a unit" % GATE_FF)
    by_name = {row[0]: row for row in rows}
    for bit in range(7):
        p, n = by_name["SWP%d" % bit], by_name["SWN%d" % bit]
        print("  bit %d  SWP %8.2f (%7.2f)  SWN %8.2f (%7.2f)" % (bit, p[6], p[4], n[6], n[4]))
    for line, _, _, _, _, _, total in rows:
        print("%s_ff = %.2f" % (line.lower(), total))
    (a, b, cross), (bit, mismatch), (pair_line, pair) = switch_figures(path)
    print("bit_coupling_ff = %.3f" % cross)
    print("bit_coupling between %s and %s" % (a, b))
    print("pair_mismatch_pct = %.3f" % mismatch)
    print("pair_mismatch on bit %d" % bit)
    print("pair_coupling_pct = %.3f" % pair)
    print("pair_coupling on %s" % pair_line)
    print("budget %.1f fF between bits, %.0f %% between a pair's lines, %.0f %% coupling within a pair: %s" % (
        BIT_COUPLING_FF, PAIR_MISMATCH_PCT, PAIR_COUPLING_PCT,
        "met" if cross <= BIT_COUPLING_FF and mismatch <= PAIR_MISMATCH_PCT and pair <= PAIR_COUPLING_PCT
        else "missed"))
    (imbalance_line, imbalance), (bias_line, bias) = worst(rows)
    print("coupling_imbalance_ff = %.3f" % abs(imbalance))
    print("coupling_imbalance on %s" % imbalance_line)
    print("coupling_bias_ff = %.3f" % bias)
    print("coupling_bias on %s" % bias_line)
    print("budget %.1f fF each: %s" % (BUDGET_FF, "met" if abs(imbalance) <= BUDGET_FF and bias <= BUDGET_FF
                                       else "missed"))
    print("bias line coupling to the outputs, fF")
    bias_rows = bias_table(path)
    for line, iop, ion in bias_rows:
        print("  %s  IOP %7.3f  ION %7.3f" % (line, iop, ion))
    (line, total), balance = bias_worst(bias_rows)
    print("bias_output_ff = %.3f" % total)
    print("bias_output on %s" % line)
    print("bias_output_imbalance_ff = %.3f" % balance)
    print("budget %.1f fF a bias line, %.1f fF IOP less ION: %s" % (
        BIAS_BUDGET_FF, BIAS_BALANCE_FF, "met" if total <= BIAS_BUDGET_FF and abs(balance) <= BIAS_BALANCE_FF
        else "missed"))
    iop, ion, between_outputs = outputs(path)
    largest, imbalance_pct, between_outputs = output_figures(iop, ion, between_outputs)
    print("output capacitance in all, fF: IOP %.2f  ION %.2f" % (iop, ion))
    print("output_ff = %.2f" % largest)
    print("output_imbalance_pct = %.2f" % imbalance_pct)
    print("output_coupling_ff = %.3f" % between_outputs)
    print("budget %.0f fF each, %.0f %% apart, %.0f fF between: %s" % (
        OUTPUT_BUDGET_FF, OUTPUT_IMBALANCE_PCT, OUTPUT_COUPLING_FF,
        "met" if largest <= OUTPUT_BUDGET_FF and imbalance_pct <= OUTPUT_IMBALANCE_PCT
        and between_outputs <= OUTPUT_COUPLING_FF else "missed"))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else EXTRACTED)
    except ExtractError as error:
        raise SystemExit("coupling.py: %s" % error)
