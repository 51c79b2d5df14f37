# ==== test_sweep.py: the model's frequency sweep ====

from pathlib import Path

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


# ---- Corners ---------------------------------------------------------------------------------------------------------

def makefile_variable(name):
    """The value of NAME := ... in the Makefile, continuation lines joined."""
    text = (sweep.ROOT / "Makefile").read_text().replace("\\\n", " ")
    found = [line.split(":=", 1)[1].split() for line in text.splitlines() if line.startswith(f"{name} :=")]
    assert len(found) == 1, f"the Makefile sets {name} {len(found)} times"
    return found[0]


def test_sweep_corners_have_their_transistor_runs():
    corners = makefile_variable("SWEEP_CORNERS")[0].split(",")
    assert "skewed_cold" in corners
    transistors = makefile_variable("SWEEP_TRANSISTORS")
    for corner in corners:
        folder = "build/plots/sfdr" if corner == "typical" else f"build/plots/sfdr_{corner}"
        assert f"{folder}/spec/values.csv" in transistors, corner
    # the 31-in-128 runs: `make sfdr31` (typical, slow_cold) and skewed_cold's own
    assert "build/long/spec/values.csv" in transistors and "build/long_skewed_cold/spec/values.csv" in transistors


def test_model_gap31_reads_the_runs_that_the_sweep_makes():
    runs = [run.split(":") for run in makefile_variable("GAP31_RUNS")]
    assert [corner for corner, _, _ in runs] == ["slow_cold", "skewed_cold"]
    transistors = makefile_variable("SWEEP_TRANSISTORS")
    for corner, vdd, folder in runs:
        assert float(vdd) == 1.08
        assert f"{folder}/spec/values.csv" in transistors, corner


def test_transistor_points_of_skewed_cold_from_its_own_run(tmp_path):
    long = values_run(tmp_path / "long", [("sfdr31", "typical", "51.9"), ("sfdr31", "slow_cold", "46.4")])
    skewed = values_run(tmp_path / "long_skewed_cold", [("sfdr31", "skewed_cold", "44.0")])
    points = sweep.transistor_points([long, skewed])
    assert ("skewed_cold", 31, 44.0, "extracted") in points and len(points) == 3


def test_sweep_plays_every_corner(tmp_path, monkeypatch):
    corners = ["typical", "skewed_cold"]
    for corner in corners:
        folder = tmp_path / "runs" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "paidac.params").write_text("load_ohm 390\n")
        (folder / "command.log").write_text("sfdr_db = 57.2\nsfdr31_db = 52.9\nskew_ps = 7.9\n")

    def play(folder, parameters, name, cases=None, points=32):
        played, settings = codes(name, cases)
        held = spectrum.held(played[sweep.SETTLING:sweep.SETTLING + int(settings["periods"])], points)
        (Path(folder) / f"model_{name}.txt").write_text("")
        return played, settings, held

    monkeypatch.setattr(sweep.model_bench, "play", play)
    monkeypatch.setattr(sweep, "SHORT_CYCLES", [7])
    monkeypatch.setattr(sweep, "LONG_CYCLES", [33])
    rows = sweep.sweep(tmp_path / "runs", corners, tmp_path / "out")
    assert [(row[0], row[2], row[3]) for row in rows] == [(corner, periods, cycles) for corner in corners
                                                          for periods, cycles in ((128, 7), (4096, 33))]


def test_a_corner_whose_bench_stopped_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "skewed_cold"
    folder.mkdir(parents=True)
    (folder / "paidac.params").write_text("load_ohm 390\n")
    (folder / "command.log").write_text("model bench: the toggle charge's shape fits no constant\n")
    with pytest.raises(MeasureError, match="skewed_cold"):
        sweep.corner_parameters(tmp_path, "skewed_cold")
