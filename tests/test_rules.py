# ======================================================================================================================
# test_rules.py: LU.b and wide-line spacing on small planted layouts
# ======================================================================================================================
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

spec = importlib.util.spec_from_file_location("rules", Path(__file__).resolve().parents[1] / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


# ---- Helpers ---------------------------------------------------------------------------------------------------------
def gds(tmp_path, shapes, name="t.gds"):
    """Write a one-cell GDS; shapes: [(layer name, x1, y1, x2, y2) in um]."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def figures(path):
    found = {}
    for line in rules.measure(path):
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def tie(x, y):
    """A substrate tie: P+ active with a contact, 1 x 1 um at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y):
    return [("Activ", x, y, x + 1, y + 1)]


# ---- LU.b ------------------------------------------------------------------------------------------------------------
def test_lu_b_planted_violation(tmp_path):
    found = figures(gds(tmp_path, tie(0, 0) + nplus(29, 0)))
    assert found["lu_b_um"] == pytest.approx(29.0, abs=0.05)
    assert found["lu_b_far_um2"] == pytest.approx(1.0, abs=0.01)


def test_lu_b_clean(tmp_path):
    found = figures(gds(tmp_path, tie(0, 0) + nplus(11, 0)))
    assert found["lu_b_um"] == pytest.approx(11.0, abs=0.05)
    assert found["lu_b_far_um2"] == 0


@pytest.mark.parametrize("first, second", [(6, 25), (25, 6)])
def test_lu_b_largest_in_either_order(tmp_path, first, second):
    found = figures(gds(tmp_path, tie(0, 0) + nplus(first, 0) + nplus(0, second)))
    assert found["lu_b_um"] == pytest.approx(max(first, second), abs=0.05)


def test_lu_b_diagonal_is_euclidean(tmp_path):
    found = figures(gds(tmp_path, tie(0, 0) + nplus(13, 13)))
    assert found["lu_b_um"] == pytest.approx(13 * 2 ** 0.5, abs=0.05)


def test_lu_b_n_plus_inside_a_well_is_no_area(tmp_path):
    lines = rules.measure(gds(tmp_path, tie(0, 0) + nplus(29, 0) + [("NWell", 28, -1, 31, 2)]))
    assert any("no N+ area" in line for line in lines)
    assert not any(line.startswith("lu_b_um") for line in lines)


# ---- Space beside wide lines -----------------------------------------------------------------------------------------
def test_metal1_planted_violation(tmp_path):
    found = figures(gds(tmp_path, [("Metal1", 0, 0, 1, 5), ("Metal1", 1.2, 0, 1.36, 5)]))
    assert found["m1_wide_space_um"] == pytest.approx(0.20, abs=0.001)
    assert found["m1_wide_margin_um"] == pytest.approx(-0.02, abs=0.001)


def test_metal1_clean(tmp_path):
    found = figures(gds(tmp_path, [("Metal1", 0, 0, 1, 5), ("Metal1", 1.25, 0, 1.41, 5)]))
    assert found["m1_wide_space_um"] == pytest.approx(0.25, abs=0.001)


def test_short_run_is_not_judged(tmp_path):
    lines = rules.measure(gds(tmp_path, [("Metal1", 0, 0, 1, 5), ("Metal1", 1.2, 0, 1.36, 0.5)]))
    assert not any(line.startswith("m1_wide_space_um") for line in lines)


def test_narrow_lines_print_no_figure(tmp_path):
    lines = rules.measure(gds(tmp_path, [("Metal1", 0, 0, 0.2, 5), ("Metal1", 0.4, 0, 0.6, 5)]))
    assert "m1_wide: no Metal1 line wider than 0.3 um" in lines
    assert not any(line.startswith("m1_wide_space") for line in lines)


@pytest.mark.parametrize("left, right", [(0.21, 0.30), (0.30, 0.21)])
def test_metal2_smallest_in_either_order(tmp_path, left, right):
    shapes = [("Metal2", 0, 0, 1, 5), ("Metal2", -left - 0.2, 0, -left, 5), ("Metal2", 1 + right, 0, 1.2 + right, 5)]
    found = figures(gds(tmp_path, shapes))
    assert found["m2_wide_space_um"] == pytest.approx(0.21, abs=0.001)
    assert found["m2_wide_margin_um"] == pytest.approx(-0.03, abs=0.001)


def test_very_wide_metal3_needs_0_6(tmp_path):
    found = figures(gds(tmp_path, [("Metal3", 0, 0, 12, 12), ("Metal3", 12.5, 0, 24.5, 12)]))
    assert found["m3_wide10_space_um"] == pytest.approx(0.5, abs=0.001)
    assert found["m3_wide10_margin_um"] == pytest.approx(-0.1, abs=0.001)


# ---- Bad input -------------------------------------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 this is not a stream file")
    with pytest.raises(rules.RuleError):
        rules.measure(path)


def test_gds_without_kit_layers_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(200, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "foreign.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError):
        rules.measure(path)


def test_netlist_of_another_cell_fails(tmp_path):
    path = gds(tmp_path, [("Metal1", 0, 0, 1, 5)])
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt paidac_bias VDD VSS\n.ends\n")
    with pytest.raises(rules.RuleError):
        rules.measure(path, netlist)
    netlist.write_text(".subckt top A B\n.ends\n")
    assert "m1_wide: no Metal1 line wider than 0.3 um" not in rules.measure(path, netlist)
