# ======================================================================================================================
# test_coupling.py: switch-line, bias-line and output coupling read from small extracted netlists
# ======================================================================================================================
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("coupling", Path(__file__).resolve().parents[1] / "layout" /
                                              "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

HEAD = (".subckt paidac_array VDD VSS VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 "
        "IOP ION\n")
TAIL = ".ends paidac_array\n"


# ---- Helpers ---------------------------------------------------------------------------------------------------------
def netlist(tmp_path, extra="", units=None, head=HEAD, tail=TAIL):
    """An extracted-style array: every line has 10 fF to VDD and its units' switches as two 2 um fingers each."""
    units = units or {}
    lines = ["* paidac_array, extracted by Magic", head.rstrip()]
    count = 0
    for line in coupling.LINES:
        lines.append("Cw%d %s VDD 10f" % (count, line))
        count += 1
        for _ in range(2 * units.get(line, 1)):
            lines.append("X%d tail_%d %s IOP VDD sg13_lv_pmos ad=0.38p pd=2.38u w=2u l=0.3u" % (count, count, line))
            count += 1
    lines.append("Cw%d IOP ION 100f" % count)
    lines.append("Cvbp VBP VDD 5p")
    lines.append("Cvbc VBC VDD 4p")
    lines.append("Rsubstrate untied_substrate 0 1m")
    text = "\n".join(lines) + "\n" + extra + tail
    path = tmp_path / "paidac_array.spice"
    path.write_text(text)
    return path


def row(path, name):
    return next(r for r in coupling.table(path) if r[0] == name)


# ---- Known answers ---------------------------------------------------------------------------------------------------
def test_known_line(tmp_path):
    extra = "Ca SWP6 IOP 0.3f\nCb ION SWP6 1e-16\nCc VBP SWP6 50a\nCd SWP6 VBC 0.2f\nCe SWP6 VBC 0.1f\n"
    name, imbalance, vbp, vbc, wire, units, total = row(netlist(tmp_path, extra, {"SWP6": 3}), "SWP6")
    assert imbalance == pytest.approx(0.2, abs=1e-6)
    assert vbp == pytest.approx(0.05, abs=1e-6)
    assert vbc == pytest.approx(0.3, abs=1e-6)  # two capacitors between one pair add
    assert wire == pytest.approx(10.75, abs=1e-6)
    assert units == pytest.approx(3)
    assert total == pytest.approx(10.75 + 3 * 5.1, abs=1e-6)


@pytest.mark.parametrize("iop, ion", [(0.7, 0.2), (0.2, 0.7)])
def test_imbalance_sign_in_either_order(tmp_path, iop, ion):
    extra = "Ca IOP SWN5 %gf\nCb SWN5 ION %gf\n" % (iop, ion)
    assert row(netlist(tmp_path, extra), "SWN5")[1] == pytest.approx(iop - ion, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_imbalance_in_either_order(tmp_path, first, second):
    extra = "Ca SWP6 IOP %gf\nCb SWN5 ION %gf\n" % (first, second)
    (line, value), _ = coupling.worst(coupling.table(netlist(tmp_path, extra)))
    assert (line, value) == (("SWP6", pytest.approx(first, abs=1e-6)) if first > second else
                             ("SWN5", pytest.approx(-second, abs=1e-6)))


@pytest.mark.parametrize("first, second", [(0.4, 0.45), (0.45, 0.4)])
def test_worst_bias_in_either_order(tmp_path, first, second):
    extra = "Ca SWN4 VBC %gf\nCb VBP SWP3 %gf\n" % (first, second)
    _, (line, value) = coupling.worst(coupling.table(netlist(tmp_path, extra)))
    assert line == ("SWN4" if first > second else "SWP3")
    assert value == pytest.approx(max(first, second), abs=1e-6)


def test_printed_figures(tmp_path, capsys):
    extra = "Ca SWN6 ION 0.65f $ **FLOATING\nCb SWP2 VBC 0.25f\nCc pmos$1_94/a_0_0# SWP2 1f\n"
    coupling.main(netlist(tmp_path, extra, {"SWN6": 2}))
    out = capsys.readouterr().out
    assert "coupling_imbalance_ff = 0.650\ncoupling_imbalance on SWN6\n" in out
    assert "coupling_bias_ff = 0.250\ncoupling_bias on SWP2\n" in out
    assert "bit 6  SWP    15.10 (  10.00)  SWN    20.85 (  10.65)" in out
    assert "bit 2  SWP    16.35 (  11.25)" in out  # a name holding '$' is a net, not a comment
    assert "budget 0.5 fF each: missed\n" in out
    assert "budget 2.0 fF a bias line, 0.5 fF IOP less ION: met\n" in out


def test_bias_known(tmp_path):
    extra = "Ca VBP ION 1.5f\nCb IOP VBP 0.2f\nCc VBP IOP 100a\nCd VBC IOP 0.4f\n"
    assert coupling.bias_table(netlist(tmp_path, extra)) == [
        ("VBP", pytest.approx(0.3, abs=1e-6), pytest.approx(1.5, abs=1e-6)),
        ("VBC", pytest.approx(0.4, abs=1e-6), pytest.approx(0.0, abs=1e-6))]


@pytest.mark.parametrize("vbp, vbc", [(1.2, 2.5), (2.5, 1.2)])
def test_worst_bias_output_in_either_order(tmp_path, vbp, vbc, capsys):
    extra = "Ca VBP ION %gf\nCb VBC IOP %gf\n" % (vbp, vbc)
    path = netlist(tmp_path, extra)
    (line, total), balance = coupling.bias_worst(coupling.bias_table(path))
    assert line == ("VBC" if vbc > vbp else "VBP")
    assert total == pytest.approx(max(vbp, vbc), abs=1e-6)
    assert balance == pytest.approx(vbc - vbp, abs=1e-6)
    coupling.main(path)
    out = capsys.readouterr().out
    assert "bias_output_ff = 2.500\nbias_output on %s\n" % line in out
    assert "bias_output_imbalance_ff = %.3f\n" % (vbc - vbp) in out
    assert "0.5 fF IOP less ION: missed\n" in out


def test_outputs_known(tmp_path, capsys):
    # IOP: 100 to ION, 20 + 0.5 more; ION: 100 to IOP, 21 + 0.5 more (the switches' overlap is no capacitor)
    extra = "Ca IOP VDD 20f\nCb ION VDD 21f\nCc IOP SWP6 0.5f\nCd SWN6 ION 500a\n"
    path = netlist(tmp_path, extra)
    iop, ion, between = coupling.outputs(path)
    assert (iop, ion, between) == (pytest.approx(120.5, abs=1e-6), pytest.approx(121.5, abs=1e-6),
                                   pytest.approx(100.0, abs=1e-6))
    coupling.main(path)
    out = capsys.readouterr().out
    assert "output_ff = 121.50\noutput_imbalance_pct = 0.83\noutput_coupling_ff = 100.000\n" in out
    assert out.rstrip().endswith("budget 200 fF each, 2 % apart, 10 fF between: missed")


@pytest.mark.parametrize("iop, ion", [(150.0, 153.0), (153.0, 150.0)])
def test_output_figures_in_either_order(iop, ion):
    largest, pct, between = coupling.output_figures(iop, ion, 4.0)
    assert largest == pytest.approx(153.0)
    assert pct == pytest.approx(2.0)
    assert between == pytest.approx(4.0)


def test_output_without_capacitance_fails():
    with pytest.raises(coupling.ExtractError):
        coupling.output_figures(0.0, 120.0, 0.0)


# ---- Switch drive on drawn geometry: coupling between bits, pair mismatch, pair coupling ----------------------------
def test_bit_coupling_known(tmp_path):
    # two capacitors between one pair of lines add; a pair's own lines and a line to VDD are no coupling between bits
    extra = "Ca SWP6 SWN5 0.2f\nCb SWN5 SWP6 0.15f\nCc SWP3 SWN4 300a\nCd SWP6 SWN6 2f\nCe SWP0 VDD 1f\n"
    (a, b, value), _, _ = coupling.switch_figures(netlist(tmp_path, extra))
    assert {a, b} == {"SWP6", "SWN5"}
    assert value == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_bit_coupling_worst_in_either_order(tmp_path, first, second):
    extra = "Ca SWP1 SWN2 %gf\nCb SWN0 SWP6 %gf\n" % (first, second)
    (a, b, value), _, _ = coupling.switch_figures(netlist(tmp_path, extra))
    assert {a, b} == ({"SWP1", "SWN2"} if first > second else {"SWN0", "SWP6"})
    assert value == pytest.approx(max(first, second), abs=1e-6)


def test_no_coupling_between_bits_reads_zero(tmp_path):
    (_, _, value), _, _ = coupling.switch_figures(netlist(tmp_path))
    assert value == 0.0


@pytest.mark.parametrize("side", ["SWP4", "SWN4"])
def test_pair_mismatch_known(tmp_path, side):
    # bit 4: 16 units a line (81.6 fF of gates), 10 fF of wire each, 4 fF more on one side: 4 / 93.6 of the mean
    extra = "Ca %s VDD 4f\n" % side
    _, (bit, pct), _ = coupling.switch_figures(netlist(tmp_path, extra, {"SWP4": 16, "SWN4": 16}))
    assert bit == 4
    assert pct == pytest.approx(100 * 4 / ((91.6 + 95.6) / 2), abs=1e-6)


def test_pair_mismatch_counts_gates(tmp_path):
    # one unit more on SWN2 than on SWP2: the gates differ by 5.1 fF, the wire not at all
    _, (bit, pct), _ = coupling.switch_figures(netlist(tmp_path, units={"SWP2": 4, "SWN2": 5}))
    assert bit == 2
    assert pct == pytest.approx(100 * 5.1 / ((30.4 + 35.5) / 2), abs=1e-6)


def test_pair_coupling_known(tmp_path):
    # SWP5 and SWN5 couple 3 fF; SWP5 has 1 unit (10 + 3 + 5.1 fF), SWN5 2 units (10 + 3 + 10.2 fF)
    extra = "Ca SWP5 SWN5 2f\nCb SWN5 SWP5 1f\nCc SWP6 SWN5 0.4f\n"
    _, _, (line, pct) = coupling.switch_figures(netlist(tmp_path, extra, {"SWN5": 2}))
    assert line == "SWP5"
    assert pct == pytest.approx(100 * 3 / 18.1, abs=1e-6)


def test_switch_figures_printed(tmp_path, capsys):
    extra = "Ca SWP6 SWN5 0.6f\nCb SWP3 SWN3 1.2f\n"
    coupling.main(netlist(tmp_path, extra, {"SWP3": 8, "SWN3": 8}))
    out = capsys.readouterr().out
    assert "swp3_ff = 52.00\nswn3_ff = 52.00\n" in out
    assert "bit_coupling_ff = 0.600\nbit_coupling between SWN5 and SWP6\n" in out
    # 0.6 fF more on SWP6 than on SWN6 (and on SWN5 than on SWP5): 0.6 over the pair's mean of 15.4 fF
    assert "pair_mismatch_pct = %.3f\n" % (100 * 0.6 / 15.4) in out
    assert "pair_coupling_pct = %.3f\n" % (100 * 1.2 / 52.0) in out
    assert "4 % coupling within a pair: missed\n" in out


def test_switch_figures_met(tmp_path, capsys):
    coupling.main(netlist(tmp_path, "Ca SWP6 SWN6 0.4f\nCb SWP1 SWP2 0.1f\n"))
    out = capsys.readouterr().out
    assert "bit_coupling_ff = 0.100\n" in out
    assert "pair_coupling_pct = %.3f\n" % (100 * 0.4 / 15.5) in out
    assert "coupling within a pair: met\n" in out


# ---- Bad input -------------------------------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(coupling.ExtractError):
        coupling.table(tmp_path / "absent.spice")


@pytest.mark.parametrize("extra, tail", [
    ("Ca SWP6 IOP 0.3q\n", TAIL),        # unknown scale
    ("Ca SWP6 IOP f\n", TAIL),           # no digits
    ("Ca SWP6 IOP\n", TAIL),             # no value
    ("M1 a b c d pmos\n", TAIL),         # not a statement of the extraction
    ("X9 a SWP6 b sg13_lv_pmos\n", TAIL),  # no width
    ("", ""),                            # cut short: no .ends
    ("", TAIL + "Ca SWP6 IOP 1f\n"),     # after the subcircuit
])
def test_garbled_netlist_fails(tmp_path, extra, tail):
    with pytest.raises(coupling.ExtractError):
        coupling.table(netlist(tmp_path, extra, tail=tail))


def test_binary_file_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_bytes(b"\x00\x9f\xff\xfe binary \x80")
    with pytest.raises(coupling.ExtractError):
        coupling.table(path)


def test_another_cell_fails(tmp_path):
    with pytest.raises(coupling.ExtractError):
        coupling.table(netlist(tmp_path, head=".subckt paidac_bias VDD VBP VBC\n", tail=".ends\n"))


def test_line_without_gate_fails(tmp_path):
    path = netlist(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if " SWN3 IOP " not in line) + "\n")
    with pytest.raises(coupling.ExtractError, match="SWN3"):
        coupling.table(path)


@pytest.mark.parametrize("net", coupling.BIAS)
def test_bias_line_without_capacitance_fails(tmp_path, net):
    path = netlist(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if " %s VDD " % net not in line) + "\n")
    with pytest.raises(coupling.ExtractError, match=net):
        coupling.bias_table(path)


def test_no_capacitance_fails(tmp_path):
    path = tmp_path / "nocap.spice"
    path.write_text(HEAD + "X1 t SWP6 IOP VDD sg13_lv_pmos w=2u l=0.3u\n" + TAIL)
    with pytest.raises(coupling.ExtractError):
        coupling.table(path)
