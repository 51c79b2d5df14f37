# ==== test_sweep.py: the model's frequency sweep ====

import numpy as np
import pytest

from measure import spectrum, sweep
from measure.bench import codes
from measure.records import MeasureError


def test_long_tone_is_coherent_and_full_scale():
    tone = sweep.long_tone(33)
    assert tone.min() == 0 and tone.max() == 127
    spectrum.check_tone(tone, 33, sweep.LONG_PERIODS)
    assert all(cycles % 2 == 1 and cycles < sweep.LONG_PERIODS // 2 for cycles in sweep.LONG_CYCLES)


def test_written_codes_read_back(tmp_path):
    tone = sweep.long_tone(65, periods=256)
    sweep.write_codes(tmp_path, "tone_65_256", tone, 65)
    played, settings = codes("tone_65_256", tmp_path)
    assert settings["settling"] == sweep.SETTLING and settings["periods"] == 256 and settings["cycles"] == 65
    assert list(played[sweep.SETTLING:sweep.SETTLING + 256]) == list(tone)
    assert list(played[:sweep.SETTLING]) == list(tone[-sweep.SETTLING:])


def values_run(folder, rows, view="extracted by Magic"):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for row, where, value in rows:
        lines.append(f"{row},{where},{value},dB,schematic")
        run = folder / "spec" / row / where
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text(f"* paidac_array, {view}\n.subckt paidac_array a\n.ends\n" if view else
                                         "* paidac_array\n.subckt paidac_array a\n.ends\n")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "spec" / "values.csv"


def test_transistor_points_carry_their_view(tmp_path):
    extracted = values_run(tmp_path / "a", [("sfdr", "typical", "56.6"), ("power", "typical", "1.27")])
    schematic = values_run(tmp_path / "b", [("sfdr31", "slow_cold", "46.4")], view="")
    points = sweep.transistor_points([extracted, schematic])
    assert points == [("slow_cold", 31, 46.4, "schematic"), ("typical", 7, 56.6, "extracted")]


def test_transistor_points_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        sweep.transistor_points([tmp_path / "none.csv"])
    garbled = values_run(tmp_path / "c", [("sfdr", "typical", "fast")])
    with pytest.raises(MeasureError):
        sweep.transistor_points([garbled])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    rows = [("typical", "model", 128, 7, 4.375, 57.1), ("typical", "model", 128, 31, 19.375, 53.2)][::order]
    line = sweep.summary(rows)[1].split()
    assert line[:3] == ["typical", "model", "128"]
    assert float(line[3]) == pytest.approx(53.2) and float(line[4]) == pytest.approx(19.375)
    assert float(line[5]) == pytest.approx(57.1)


def test_parameters_of_a_corner_not_run_fail(tmp_path):
    with pytest.raises(MeasureError):
        sweep.corner_parameters(tmp_path, "slow_cold")
