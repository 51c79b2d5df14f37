# ==== test_margins.py: tests of the margins bench's netlist and show readers ====
import pytest

from measure import margins
from measure.records import MeasureError

UNIT = """
.subckt paidac_unit VDD VBP VBC SWP SWN IOP ION
XMCS CSD VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMCC TAIL VBC CSD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMSP IOP SWP TAIL VDD sg13_lv_pmos w=4u l=0.3u ng=2 m=1
XMSN ION SWN TAIL VDD sg13_lv_pmos w=4u l=0.3u ng=2 m=1
.ends
"""


def hierarchical(units=127):
    lines = [UNIT, ".subckt paidac_array VDD VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5",
             "+ SWN6 IOP ION"]
    for index in range(units):
        bit = min(6, index.bit_length() - 1) if index else 0
        lines.append(f"xu{index} VDD VBP VBC SWP{bit} SWN{bit} IOP ION paidac_unit")
    return "\n".join(lines + [".ends"])


def flat():
    """Extracted style: flat, renumbered, switches split in two fingers, one dummy with every terminal on VDD."""
    lines = [".subckt paidac_array VDD VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 IOP ION"]
    for index in range(127):
        number = 10 * index
        lines += [f"X{number} a_{index} VBP VDD VDD sg13_lv_pmos w=4u l=2u",
                  f"X{number + 1} a_{index} VBC t_{index} VDD sg13_lv_pmos w=4u l=0.5u",
                  f"X{number + 2} t_{index} SWP3 IOP VDD sg13_lv_pmos w=2u l=0.3u",
                  f"X{number + 3} IOP SWP3 t_{index} VDD sg13_lv_pmos w=2u l=0.3u",
                  f"X{number + 4} ION SWN3 t_{index} VDD sg13_lv_pmos w=4u l=0.3u ng=2"]
    lines += ["X9999 VDD VDD VDD VDD sg13_lv_pmos w=4u l=2u", ".ends"]
    return "\n".join(lines)


def test_hierarchy_is_flattened_into_unit_paths():
    devices = margins.flatten(margins.subcircuits(hierarchical()), "paidac_array")
    kinds = margins.conducting(devices)
    assert kinds["cs"][0] == "xu0.xmcs" and kinds["sw"][-1] == "xu126.xmsp"
    assert len(devices) == 4 * 127


def test_extracted_devices_found_by_their_nets():
    kinds = margins.conducting(margins.flatten(margins.subcircuits(flat()), "paidac_array"))
    assert [len(kinds[kind]) for kind in ("cs", "cc", "sw")] == [127, 127, 254]
    assert "x9999" not in kinds["cs"]


def test_a_missing_unit_or_switch_fails():
    with pytest.raises(MeasureError, match="126 devices of kind cs"):
        margins.conducting(margins.flatten(margins.subcircuits(hierarchical(126)), "paidac_array"))
    text = flat().replace("SWP3 IOP VDD sg13_lv_pmos w=2u", "SWP3 ION VDD sg13_lv_pmos w=2u", 1)
    with pytest.raises(MeasureError, match="width"):
        margins.conducting(margins.flatten(margins.subcircuits(text), "paidac_array"))
    with pytest.raises(MeasureError, match="no subcircuit"):
        margins.flatten(margins.subcircuits(UNIT), "paidac_array")


def block(name, vds, vdss, gds=1e-6, ids=4e-6):
    return (f" PSP103VA: A simulator independent device loaded with OSDI\n     device {name[:22]}\n"
            f"      model x\n        vds {vds}\n       vdss {vdss}\n        gds {gds}\n        ids {ids}\n\n")


def shown_for(tmp_path, kinds, rows):
    text = "".join(block(f"n.xdut.xarray.{path}.nsg13_lv_pmos", *row)
                   for (kind, path), row in zip([(k, p) for k in ("cs", "cc", "sw") for p in kinds[k]], rows))
    (tmp_path / "margins.txt").write_text(text)
    return margins.shown(tmp_path / "margins.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_is_picked_in_either_order(tmp_path, order):
    kinds = {"cs": ["u1.cs", "u2.cs"], "cc": ["u1.cc", "u2.cc"], "sw": ["u1.sw", "u2.sw"]}
    rows = [(0.30, 0.20), (0.25, 0.20)][::order] + [(0.40, 0.10), (0.35, 0.10)][::order] \
        + [(0.30, 0.05, 1e-6, 4e-6), (0.35, 0.05, 1e-6, 4e-6)][::order]
    found = margins.figures(kinds, shown_for(tmp_path, kinds, rows))
    assert found["cs_margin_mv"] == pytest.approx(50.0)
    assert found["cc_margin_mv"] == pytest.approx(250.0)
    assert found["sw_margin_mv"] == pytest.approx(250.0)
    assert found["sat_margin_mv"] == pytest.approx(50.0)
    assert found["tail_v"] == pytest.approx(0.55)
    assert found["cs_gds_per_i"] == pytest.approx(0.25)


def test_a_negative_margin_stays_negative(tmp_path):
    kinds = {"cs": ["u1.cs"], "cc": ["u1.cc"], "sw": ["u1.sw"]}
    found = margins.figures(kinds, shown_for(tmp_path, kinds, [(0.15, 0.20), (0.4, 0.1), (0.3, 0.05)]))
    assert found["sat_margin_mv"] == pytest.approx(-50.0)


def test_garbled_or_short_show_fails(tmp_path):
    kinds = {"cs": ["u1.cs"], "cc": ["u1.cc"], "sw": ["u1.sw"]}
    with pytest.raises(MeasureError, match="showed 2 devices"):
        margins.figures(kinds, shown_for(tmp_path, kinds, [(0.3, 0.2), (0.4, 0.1)]))
    (tmp_path / "margins.txt").write_text(block("n.xdut.xarray.u1.cs", "0.3", "nan?"))
    with pytest.raises(MeasureError, match="not a number"):
        margins.shown(tmp_path / "margins.txt")
    (tmp_path / "margins.txt").write_text(" device n.xdut.xarray.u1.cs\n vds 0.3\n\n")
    with pytest.raises(MeasureError, match="without"):
        margins.shown(tmp_path / "margins.txt")
    with pytest.raises(MeasureError, match="wrote no margins"):
        margins.shown(tmp_path / "absent.txt")
    wrong = shown_for(tmp_path, {"cs": ["u9.cs"], "cc": ["u1.cc"], "sw": ["u1.sw"]}, [(0.3, 0.2), (0.4, 0.1), (0.3, 0.05)])
    with pytest.raises(MeasureError, match="where"):
        margins.figures(kinds, wrong)
