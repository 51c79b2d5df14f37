# ==== test_plots_data.py: readers and tables of the linearity record and plots ====

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bench, plots, spectrum
from measure.records import MeasureError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
PERIOD = 12.5e-9
FIRST  = 10e-9

spec = importlib.util.spec_from_file_location("linearity_record", ROOT / "benches" / "blocks" / "linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)


def test_readers_need_no_matplotlib():
    assert "matplotlib" not in sys.modules


# ---- Mismatch runs of known answer -----------------------------------------------------------------------------------

def units_text(bit6=4e-6):
    lines = []
    for bit in range(7):
        for _ in range(2 ** bit):
            lines += [f"bit {bit}", f"        ids            {bit6 if bit == 6 else 4e-6:.5e}", ""]
    return "\n".join(lines) + "\n"


def cells_text(origin=""):
    return (f"* The cells of bench sfdr\n* paidac_bias\n.subckt paidac_bias VDD VSS IREF VBP VBC\n.ends\n"
            f"* paidac_array{origin}\n.subckt paidac_array VDD VBP VBC IOP ION\n.ends\n")


def mismatch_runs(top, bit6=None, count=100):
    """`count` sample folders of equal units, with {sample: bit 6 unit current} planted; seeds 1000 + sample."""
    bench_folder = top / "runs" / "spec" / "array_units"
    for sample in range(count):
        folder = bench_folder / f"typical_sample_{1000 + sample}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.option seed={1000 + sample} method=gear\n")
        (folder / "units.txt").write_text(units_text((bit6 or {}).get(sample, 4e-6)))
        (folder / "cells.spice").write_text(cells_text())
    return top


def test_linearity_record_of_known_answer(tmp_path, capsys):
    # bit 6 of sample 7 is 1 % high: DNL(64) = 0.6318 LSB, INL(63) = -0.3159 LSB (test_mismatch.py's figures)
    runs = mismatch_runs(tmp_path / "mismatch", {7: 4.04e-6, 30: 3.99e-6})
    linearity.main(["--runs", str(runs), "--out", str(tmp_path / "out")])
    settings, table = plots.read_linearity(tmp_path / "out" / "linearity_codes.csv")
    assert settings["worst_inl_seed"] == settings["worst_dnl_seed"] == "1007"
    assert (settings["view"], settings["samples"], settings["first_seed"], settings["last_seed"]) == \
           ("schematic", "100", "1000", "1099")
    assert table["dnl_worst_sample_lsb"][64] == pytest.approx(0.6318, abs=1e-3)
    assert table["inl_worst_sample_lsb"][63] == pytest.approx(-0.3159, abs=1e-3)
    assert table["dnl_max_lsb"][64] == pytest.approx(0.6318, abs=1e-3) and table["dnl_min_lsb"][64] < 0
    assert math.isnan(table["dnl_worst_sample_lsb"][0]) and table["inl_max_lsb"][0] == 0
    text = (tmp_path / "out" / "linearity.txt").read_text()
    assert "0.6318 LSB (seed 1007, code 64)" in text and "samples over 0.5 LSB           1 (INL 0, DNL 1)" in text
    assert (tmp_path / "out" / "linearity_codes.csv").read_text().startswith(
        "# linearity_codes.csv, written by benches/blocks/linearity.py from the runs in ")


@pytest.mark.parametrize("order", [1, -1])
def test_code_table_picks_the_worst_in_both_orders(order):
    flat = np.zeros(128)
    one = flat.copy(); one[40] = 0.30                       # worst INL
    two = flat.copy(); two[40] = -0.10; two[90] = 0.20
    dnl_one, dnl_two = np.zeros(127), np.zeros(127)
    dnl_two[10] = -0.40                                     # worst DNL, at code 11
    samples = [(1, one, dnl_one), (2, two, dnl_two), (3, flat, np.zeros(127))][::order]
    table, worst_inl, worst_dnl = linearity.code_table(samples)
    assert (worst_inl, worst_dnl) == (1, 2)
    assert table["inl_worst_sample_lsb"][40] == 0.30 and table["dnl_worst_sample_lsb"][11] == -0.40
    assert table["inl_min_lsb"][40] == -0.10 and table["inl_max_lsb"][40] == 0.30
    assert table["dnl_min_lsb"][11] == -0.40 and table["dnl_max_lsb"][11] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_code_table_three_sigma(sign):
    # 0.1, 0.2, 0.3 at code 5: mean 0.2, standard deviation 0.1, so 0.5 whichever the sign
    samples = []
    for seed, value in ((1, 0.1), (2, 0.2), (3, 0.3)):
        inl = np.zeros(128); inl[5] = sign * value
        dnl = np.zeros(127); dnl[4] = sign * value
        samples.append((seed, inl, dnl))
    table, _, _ = linearity.code_table(samples)
    assert table["inl_mean_plus_3sigma_abs_lsb"][5] == pytest.approx(0.5)
    assert table["dnl_mean_plus_3sigma_abs_lsb"][5] == pytest.approx(0.5)
    assert table["inl_mean_plus_3sigma_abs_lsb"][6] == 0


def test_linearity_refuses_missing_runs(tmp_path):
    with pytest.raises(SystemExit, match="no mismatch runs"):
        linearity.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def test_linearity_refuses_too_few_samples(tmp_path):
    runs = mismatch_runs(tmp_path / "mismatch", count=99)
    with pytest.raises(SystemExit, match="99 samples, fewer than 100"):
        linearity.main(["--runs", str(runs), "--out", str(tmp_path / "out")])


def test_linearity_refuses_a_garbled_sample(tmp_path):
    runs = mismatch_runs(tmp_path / "mismatch")
    units = runs / "runs" / "spec" / "array_units" / "typical_sample_1042" / "units.txt"
    units.write_text(units.read_text().replace("ids            4.00000e-06", "ids            nan", 1))
    with pytest.raises(SystemExit, match="typical_sample_1042.*must be positive"):
        linearity.main(["--runs", str(runs), "--out", str(tmp_path / "out")])


def test_linearity_refuses_a_sample_without_its_deck(tmp_path):
    runs = mismatch_runs(tmp_path / "mismatch")
    (runs / "runs" / "spec" / "array_units" / "typical_sample_1003" / "run.sp").unlink()
    with pytest.raises(SystemExit, match="typical_sample_1003: no deck"):
        linearity.main(["--runs", str(runs), "--out", str(tmp_path / "out")])


def test_linearity_refuses_samples_of_two_views(tmp_path):
    runs = mismatch_runs(tmp_path / "mismatch")
    (runs / "runs" / "spec" / "array_units" / "typical_sample_1050" / "cells.spice").write_text(
        cells_text(", extracted by Magic"))
    with pytest.raises(SystemExit, match="different netlists of the array: extracted array, schematic"):
        linearity.main(["--runs", str(runs), "--out", str(tmp_path / "out")])


# ---- Linearity table -------------------------------------------------------------------------------------------------

def written_table(tmp_path):
    runs = mismatch_runs(tmp_path / "mismatch", {7: 4.04e-6})
    linearity.main(["--runs", str(runs), "--out", str(tmp_path / "out")])
    return tmp_path / "out" / "linearity_codes.csv"


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[1:], "first line is not a comment"),
    (lambda lines: [line for line in lines if not line.startswith("# view")], "no settings line"),
    (lambda lines: lines[:-1], "127 codes"),
    (lambda lines: lines[:-1] + [lines[-1].replace("127,", "128,", 1)], "not 0 to 127"),
    (lambda lines: lines[:40] + [lines[40].replace(",", ",x", 1)] + lines[41:], "not a number"),
    (lambda lines: lines[:40] + [lines[40] + ",0"] + lines[41:], "fields"),
])
def test_garbled_linearity_table_is_refused(tmp_path, edit, words):
    path = written_table(tmp_path)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=words):
        plots.read_linearity(path)


def test_missing_linearity_table_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        plots.read_linearity(tmp_path / "linearity_codes.csv")


# ---- Spectrum of a tone ----------------------------------------------------------------------------------------------

def tone_record(spurs=(), cycles=7):
    """A sine of the case's tone on its clock, plus {bin: level in dBc} spurs; every tone whole in the record."""
    played, settings = bench.codes(f"sfdr_tone{cycles}", CASES)
    edges = FIRST + np.arange(len(played)) * PERIOD
    time = np.arange(0, edges[-1] + PERIOD, 0.1e-9)
    frequency = 1 / (128 * PERIOD)
    output = 0.198 * np.sin(2 * np.pi * cycles * frequency * time)
    for spur, level in spurs:
        output += 0.198 * 10 ** (level / 20) * np.cos(2 * np.pi * spur * frequency * time)
    return time, output, edges, played, settings


@pytest.mark.parametrize("spurs, level, spur", [
    (((21, -50.0), (14, -62.0)), 50.0, 21),
    (((21, -62.0), (14, -50.0)), 50.0, 14),
])
def test_spectrum_of_known_spurs(spurs, level, spur):
    found = plots.tone_spectrum(*tone_record(spurs))
    assert found["sfdr_db"] == pytest.approx(level, abs=1e-3) and found["spur_bin"] == spur
    assert found["tone_bin"] == 7 and found["tone_mhz"] == pytest.approx(4.375)
    assert found["level_dbc"][7] == 0 and len(found["level_dbc"]) == 65
    assert found["frequency_mhz"][-1] == pytest.approx(40.0)
    assert found["frequency_mhz"][spur] == pytest.approx(spur * 0.625)
    assert found["level_dbc"][{21: 14, 14: 21}[spur]] == pytest.approx(-62.0, abs=1e-3)


def test_spectrum_agrees_with_the_sfdr_of_the_posts():
    time, output, edges, played, settings = tone_record(((33, -57.0), (3, -70.0)))
    found = plots.tone_spectrum(time, output, edges, played, settings)
    record = spectrum.resample(time, output, edges[int(settings["settling"])], PERIOD, 128, 32)
    assert found["sfdr_db"] == pytest.approx(spectrum.sfdr(record, 7, 64)[0], abs=1e-9)


def test_spectrum_leaves_out_dc():
    time, output, edges, played, settings = tone_record(((9, -60.0),))
    found = plots.tone_spectrum(time, output + 0.05, edges, played, settings)
    assert found["sfdr_db"] == pytest.approx(60.0, abs=1e-3) and found["spur_bin"] == 9


def test_spectrum_refuses_a_slipping_clock():
    time, output, edges, played, settings = tone_record()
    with pytest.raises(MeasureError, match="not coherent"):
        plots.tone_spectrum(time, output, edges + np.arange(len(edges)) * 5e-12, played, settings)


def test_spectrum_refuses_a_short_record():
    time, output, edges, played, settings = tone_record()
    keep = time < edges[100]
    with pytest.raises(MeasureError, match="covers"):
        plots.tone_spectrum(time[keep], output[keep], edges, played, settings)


# ---- Step and glitch -------------------------------------------------------------------------------------------------

def step_record(tau=0.6e-9, dip=0.1):
    """The step case on a perfect DAC, 3.12 mV an LSB: exponentials from 0.5 ns after each edge; 63 to 64 sharp,
    with a 10 ps dip of `dip` V 0.4 ns after its edge."""
    played, settings = bench.codes("step", CASES)
    edges = FIRST + np.arange(len(played)) * PERIOD
    time = np.arange(0, edges[-1] + PERIOD, 2e-12)
    output = np.full(len(time), (played[0] - 63.5) * 3.12e-3)
    for k in range(1, len(played)):
        change = (played[k] - played[k - 1]) * 3.12e-3
        if change:
            on = time > edges[k] + 0.5e-9
            output[on] += change * (1 - np.exp(-(time[on] - edges[k] - 0.5e-9) / (1e-12 if k == 12 else tau)))
    output[(time >= edges[12] + 0.4e-9) & (time < edges[12] + 0.41e-9)] -= dip
    return time, output, edges, played, settings["period_s"]


@pytest.mark.parametrize("tau", [0.6e-9, 0.9e-9])
def test_step_traces_of_known_answer(tau):
    traces = plots.step_traces(*step_record(tau))
    step, carry = traces["step"], traces["glitch"]
    assert step["settle_ns"] == pytest.approx(0.5 + tau * 1e9 * math.log(254), abs=0.01)
    assert step["lsb_mv"] == pytest.approx(3.12, rel=1e-6)
    assert step["final_mv"] == pytest.approx(63.5 * 3.12, rel=1e-6)
    assert step["ns"][0] == pytest.approx(-2.0, abs=0.01) and step["mv"][0] == pytest.approx(-63.5 * 3.12)
    assert carry["mv"][-1] == pytest.approx(0, abs=1e-6) and carry["mv"][0] == pytest.approx(-3.12, abs=1e-6)
    assert carry["impulse_pvs"] == pytest.approx(1.0, rel=0.05) and carry["net_pvs"] == pytest.approx(-1.0, rel=0.05)
    assert carry["ns"][-1] == pytest.approx(12.5, abs=0.01) and step["period_ns"] == pytest.approx(12.5)


def test_step_traces_refuse_a_shifted_stimulus():
    time, output, edges, played, period = step_record()
    with pytest.raises(MeasureError, match="does not hold"):
        plots.step_traces(time, output, edges, np.roll(played, 1), period)


# ---- Sign-off run folders --------------------------------------------------------------------------------------------

def run_folder(top, origin=", extracted by Magic", vdd="1.2", figures="sfdr_db = 57.1234\nspur_bin = 33\n",
               corner="typical"):
    run = top / "spec" / "sfdr" / corner
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at tt, 1.2 V, 27 C\n.option seed=1 method=gear\n.temp 27\n.param vdd={vdd}\n")
    (run / "post.log").write_text(figures)
    (run / "cells.spice").write_text(cells_text(origin))
    # the values table says 'schematic' while any cell is one, the array extracted or not
    (top / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\nsfdr,{corner},57.1234,dB,schematic\n"
                                             f"power,{corner},0.86,mW,schematic\n")
    return top


@pytest.mark.parametrize("origin, view", [(", extracted by Magic", "extracted array"), ("", "schematic")])
def test_run_folder_gives_its_view_and_figures(tmp_path, origin, view):
    run = plots.run_of(run_folder(tmp_path / "sfdr", origin), "sfdr", "typical")
    assert run["vdd"] == 1.2 and run["view"] == view and run["conditions"] == "tt, 1.2 V, 27 C"
    assert run["figures"] == {"sfdr_db": 57.1234, "spur_bin": 33.0} and run["rows"]["sfdr"] == 57.1234
    assert run["label"].startswith(f"{view}, sfdr bench, typical (tt, 1.2 V, 27 C); run ")


@pytest.mark.parametrize("options, words", [
    ({"vdd": "x"}, "no '.param vdd='"),
    ({"origin": ", drawn by hand"}, "neither its schematic nor extracted"),
    ({"corner": "slow_cold"}, "no run of the sfdr bench at typical"),
])
def test_run_folder_refuses_what_it_cannot_read(tmp_path, options, words):
    with pytest.raises(MeasureError, match=words):
        plots.run_of(run_folder(tmp_path / "sfdr", **options), "sfdr", "typical")


@pytest.mark.parametrize("gone, words", [
    ("spec/values.csv", "values table does not exist"),
    ("spec/sfdr/typical/cells.spice", "view is unknown"),
    ("spec/sfdr/typical/post.log", "post did not run"),
])
def test_run_folder_refuses_a_missing_file(tmp_path, gone, words):
    top = run_folder(tmp_path / "sfdr")
    (top / gone).unlink()
    with pytest.raises(MeasureError, match=words):
        plots.run_of(top, "sfdr", "typical")


def test_array_view_needs_one_array(tmp_path):
    (tmp_path / "cells.spice").write_text(cells_text().replace("paidac_array", "paidac_other"))
    with pytest.raises(MeasureError, match="0 paidac_array cells"):
        plots.array_view(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text(cells_text() + cells_text(", extracted by Magic"))
    with pytest.raises(MeasureError, match="2 paidac_array cells"):
        plots.array_view(tmp_path / "cells.spice")


def test_a_figure_must_agree_with_the_run():
    plots.agree("sfdr_db", 57.125, 57.1234, 0.01)
    for found in (57.14, 57.11):
        with pytest.raises(MeasureError, match="differ"):
            plots.agree("sfdr_db", found, 57.1234, 0.01)
    with pytest.raises(MeasureError, match="printed no"):
        plots.agree("sfdr_db", 57.1, None, 0.01)


def test_sfdr_source_refuses_a_run_without_its_record(tmp_path):
    with pytest.raises(MeasureError, match="sfdr.txt: the record does not exist"):
        plots.sfdr_source(run_folder(tmp_path / "sfdr"))


# ---- Sweep table -----------------------------------------------------------------------------------------------------

SWEEP = """# ==== sweep.csv: a small table of known points ====
# Written by the tests: points of known answer, of no run.
corner,source,record_periods,cycles,frequency_mhz,sfdr_db
typical,model,128,3,1.875,58.0
typical,model,128,1,0.625,57.0
typical,model,4096,7,0.13671875,60.0
slow_cold,model,128,1,0.625,56.0
typical,extracted,128,7,4.375,55.5
typical,extracted,128,31,19.375,51.0
"""


def test_sweep_series_in_rising_frequency(tmp_path):
    (tmp_path / "sweep.csv").write_text(SWEEP)
    comment, rows = plots.read_sweep(tmp_path / "sweep.csv")
    assert comment == "sweep.csv: a small table of known points" and len(rows) == 6
    series = plots.sweep_series(rows)
    assert set(series) == {("typical", "model", 128), ("typical", "model", 4096), ("slow_cold", "model", 128),
                           ("typical", "extracted", 128)}
    frequency, sfdr = series[("typical", "model", 128)]
    assert list(frequency) == [0.625, 1.875] and list(sfdr) == [57.0, 58.0]
    assert list(series[("typical", "extracted", 128)][1]) == [55.5, 51.0]


@pytest.mark.parametrize("old, new, words", [
    (SWEEP.split("corner,")[0], "", "first line is not a comment"),
    ("corner,source,", "source,corner,", "header"),
    ("typical,model,128,3,", "typical,spice,128,3,", "source 'spice'"),
    ("1.875,58.0", "1.875,x", "not a number"),
    ("1.875,58.0", "3.75,58.0", "is not 3 cycles in 128"),
    ("typical,model,128,1,0.625,57.0", "typical,model,128,1,0.625", "fields"),
    ("typical,model,128,1,0.625,57.0", "typical,model,128,64,40,57.0", "below fs/2"),
    ("slow_cold,model,128,1,0.625,56.0", "typical,model,128,1,0.625,56.0", "appears twice"),
])
def test_garbled_sweep_table_is_refused(tmp_path, old, new, words):
    (tmp_path / "sweep.csv").write_text(SWEEP.replace(old, new))
    with pytest.raises(MeasureError, match=words):
        plots.sweep_series(plots.read_sweep(tmp_path / "sweep.csv")[1])


def test_missing_sweep_table_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        plots.read_sweep(tmp_path / "sweep.csv")


def test_all_fails_naming_every_missing_source(tmp_path):
    sources = ["--spectrum", tmp_path / "sfdr", "--step", tmp_path / "step", "--linearity", tmp_path / "codes.csv",
               "--sweep", tmp_path / "sweep.csv", "--doc", tmp_path / "doc"]
    with pytest.raises(SystemExit, match="missing source: spectrum .*step .*linearity .*sweep"):
        plots.main(["all", *map(str, sources)])
    assert not (tmp_path / "doc").exists()
