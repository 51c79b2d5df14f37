# ----------------------------------------------------------------------------------------------------------------------
# test_mismatch.py
# Arithmetic of the mismatch run's scoring
# ----------------------------------------------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.records import MeasureError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "mismatch.py"
spec = importlib.util.spec_from_file_location("mismatch", SCRIPT)
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def units_text(current=4e-6, bit6=4e-6):
    lines = []
    for bit in range(7):
        for _ in range(2 ** bit):
            lines += [f"bit {bit}", " PSP103VA: A simulator independent device loaded with OSDI",
                      f"        ids            {bit6 if bit == 6 else current:.5e}", ""]
    return "\n".join(lines) + "\n"


# ---- Known answers ---------------------------------------------------------------------------------------------------

def test_equal_units_are_linear(tmp_path):
    (tmp_path / "units.txt").write_text(units_text())
    inl, dnl = mismatch.score(mismatch.bit_currents(mismatch.read_units(tmp_path / "units.txt")))
    assert np.max(np.abs(inl)) < 1e-9
    assert len(dnl) == 127 and np.max(np.abs(dnl)) < 1e-9


def test_bit6_one_percent_high(tmp_path):
    # 64 x 4.04 uA against 63 x 4 uA: DNL(64) = (258.56 - 252) x 127 / 510.56 - 1 = 0.6318 LSB
    (tmp_path / "units.txt").write_text(units_text(bit6=4.04e-6))
    bits = mismatch.bit_currents(mismatch.read_units(tmp_path / "units.txt"))
    assert bits[6] == pytest.approx(258.56e-6)
    inl, dnl = mismatch.score(bits)
    assert dnl[63] == pytest.approx(0.6318, abs=1e-3)
    assert np.argmax(np.abs(dnl)) == 63
    assert inl[63] == pytest.approx(-0.3159, abs=1e-3)


def test_bit6_low_swaps_the_sign(tmp_path):
    (tmp_path / "units.txt").write_text(units_text(bit6=3.96e-6))
    inl, dnl = mismatch.score(mismatch.bit_currents(mismatch.read_units(tmp_path / "units.txt")))
    assert dnl[63] < -0.6


# ---- Worst sample, both orders ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst(order):
    samples = [(11, 0.10, 0.30), (12, 0.40, 0.05), (13, 0.20, 0.10)][::order]
    summary = mismatch.summarise(samples)
    assert summary["worst_inl"] == (12, 0.40)
    assert summary["worst_dnl"] == (11, 0.30)
    inl = np.array([0.10, 0.40, 0.20])
    assert summary["inl_3sigma"] == pytest.approx(inl.mean() + 3 * inl.std(ddof=1))


# ---- Bad input -------------------------------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.read_units(tmp_path / "units.txt")


def test_missing_unit_fails(tmp_path):
    text = units_text().replace("bit 6\n", "", 1)
    text = text.replace(" PSP103VA: A simulator independent device loaded with OSDI\n        ids            4.00000e-06\n\n", "", 1)
    (tmp_path / "units.txt").write_text(text)
    with pytest.raises(MeasureError):
        mismatch.read_units(tmp_path / "units.txt")


def test_garbled_current_fails(tmp_path):
    (tmp_path / "units.txt").write_text(units_text().replace("4.00000e-06", "nan", 1))
    with pytest.raises(MeasureError):
        mismatch.read_units(tmp_path / "units.txt")


def test_bit_without_current_fails(tmp_path):
    (tmp_path / "units.txt").write_text("bit 0\nbit 1\n" + units_text())
    with pytest.raises(MeasureError):
        mismatch.read_units(tmp_path / "units.txt")


def test_one_sample_has_no_spread():
    with pytest.raises(MeasureError):
        mismatch.summarise([(1, 0.1, 0.1)])
