# ==== test_twotone.py: two-tone intermodulation on records of known answer ====

import math
from pathlib import Path

import numpy as np
import pytest

from measure import bench, post_twotone, spectrum, twotone_model
from measure.records import MeasureError
from test_posts import figures, write_table

CASES = Path(__file__).resolve().parent / "cases"
PERIOD, FIRST = 12.5e-9, 10e-9
K1, K2, PERIODS, POINTS = 9, 11, 128, 32


def two_sines(amplitude=0.1, periods=PERIODS, points=POINTS):
    """x = a (sin w1 t + sin w2 t) sampled on the record's grid."""
    t = np.arange(periods * points) / (periods * points)
    return amplitude * (np.sin(2 * np.pi * K1 * t + 0.3) + np.sin(2 * np.pi * K2 * t + 1.1))


def level(value):
    return 20 * math.log10(value)


# ---- Intermodulation of known nonlinearities -------------------------------------------------------------------------

@pytest.mark.parametrize("cubic", [0.5, -2.0])
def test_a_cubic_gives_its_imd3(cubic):
    """y = x + c x^3 of two tones of amplitude a: 2 f1 - f2 and 2 f2 - f1 at 3/4 c a^3, each tone at a + 9/4 c a^3."""
    a = 0.1
    x = two_sines(a)
    found = post_twotone.intermodulation(x + cubic * x ** 3, K1, K2, PERIODS // 2)
    tone = a + 9 / 4 * cubic * a ** 3
    assert found["imd3_dbc"] == pytest.approx(level(abs(3 / 4 * cubic * a ** 3 / tone)), abs=1e-6)
    assert found["imd3_bin"] in (2 * K1 - K2, 2 * K2 - K1)
    assert found["tone1"] == pytest.approx(abs(tone), rel=1e-9) and found["tone2"] == pytest.approx(abs(tone), rel=1e-9)
    assert found["imd2_dbc"] < -250   # no even-order product at all
    # the largest other bin: the third harmonics and 2 f1 + f2 hold c a^3 / 4, 3/4 c a^3 is the largest
    assert found["sfdr_db"] == pytest.approx(-found["imd3_dbc"], abs=1e-6)


def test_a_quadratic_gives_its_imd2():
    """y = x + d x^2: f2 - f1 and f1 + f2 at d a^2, the tones unchanged; the DC that it adds is not a spur."""
    a, d = 0.1, 0.02
    x = two_sines(a)
    found = post_twotone.intermodulation(x + d * x ** 2, K1, K2, PERIODS // 2)
    assert found["imd2_dbc"] == pytest.approx(level(d * a), abs=1e-6)
    assert found["imd2_bin"] in (K2 - K1, K1 + K2)
    assert found["imd3_dbc"] < -250
    assert found["sfdr_db"] == pytest.approx(-level(d * a), abs=1e-6)


def test_the_larger_product_of_each_order_is_read():
    """Products placed by hand: -70 dBc at f2 - f1 and -64 at f1 + f2, -80 at 2 f1 - f2 and -75 at 2 f2 - f1."""
    a = 0.1
    t = np.arange(PERIODS * POINTS) / (PERIODS * POINTS)
    record = two_sines(a)
    for bin_, dbc in ((K2 - K1, -70), (K1 + K2, -64), (2 * K1 - K2, -80), (2 * K2 - K1, -75), (40, -60)):
        record = record + a * 10 ** (dbc / 20) * np.cos(2 * np.pi * bin_ * t)
    found = post_twotone.intermodulation(record + 0.05, K1, K2, PERIODS // 2)
    assert (found["imd2_dbc"], found["imd2_bin"]) == (pytest.approx(-64, abs=1e-6), K1 + K2)
    assert (found["imd3_dbc"], found["imd3_bin"]) == (pytest.approx(-75, abs=1e-6), 2 * K2 - K1)
    assert (found["sfdr_db"], found["spur_bin"]) == (pytest.approx(60, abs=1e-6), 40)


def test_levels_are_relative_to_one_tone():
    """Tones 2 dB apart: the products read against the mean of their powers."""
    t = np.arange(PERIODS * POINTS) / (PERIODS * POINTS)
    first, second = 0.1, 0.1 * 10 ** (-2 / 20)
    record = (first * np.sin(2 * np.pi * K1 * t) + second * np.sin(2 * np.pi * K2 * t)
              + 1e-4 * np.sin(2 * np.pi * (2 * K1 - K2) * t))
    found = post_twotone.intermodulation(record, K1, K2, PERIODS // 2)
    reference = (first ** 2 + second ** 2) / 2
    assert found["imd3_dbc"] == pytest.approx(10 * math.log10(1e-8 / reference), abs=1e-6)


@pytest.mark.parametrize("first, second, words", [
    (11, 9, "rising order"),
    (9, 70, "rising order"),
    (20, 50, "outside bins"),     # f1 + f2 = 70, beyond fs/2
    (10, 30, "outside bins"),     # 2 f1 - f2 = -10
    (10, 15, "one bin"),          # f2 - f1 = 2 f1 - f2
])
def test_tones_whose_products_do_not_fit_are_refused(first, second, words):
    with pytest.raises(MeasureError, match=words):
        post_twotone.products(first, second, PERIODS // 2)


def test_a_record_without_a_tone_is_refused():
    t = np.arange(PERIODS * POINTS) / (PERIODS * POINTS)
    with pytest.raises(MeasureError, match="no tone in bin 11.*4.8 dB apart"):
        post_twotone.intermodulation(0.1 * np.sin(2 * np.pi * K1 * t), K1, K2, PERIODS // 2)


# ---- The stimulus ----------------------------------------------------------------------------------------------------

def test_the_committed_case_is_two_coherent_tones_in_range():
    played, settings = bench.codes("twotone", CASES)
    settling, periods, first, second = post_twotone.twotone_settings(settings)
    assert (settling, periods, first, second) == (4, 128, 9, 11)
    assert settings["period_s"] == PERIOD and settings["first_edge_s"] == FIRST
    assert len(played) == settling + periods + 1
    codes = played[settling:settling + periods]
    post_twotone.check_twotone(codes, first, second, periods)
    assert 0 <= codes.min() and codes.max() <= 127 and codes.max() - codes.min() >= 120   # two half-scale tones
    assert list(played[:settling]) == list(codes[-settling:]) and played[-1] == codes[0]
    # each tone about half full scale: 31.75 codes, within 2 %
    power = spectrum.spectrum(codes - codes.mean())
    assert np.sqrt(power[[first, second]]) == pytest.approx([31.75, 31.75], rel=0.02)
    # half-wave antisymmetric: code n + 64 is 127 less code n, so no even bin holds power
    assert np.array_equal(codes[64:], 127 - codes[:64])


def test_the_case_states_the_ceiling_that_its_codes_give():
    played, settings = bench.codes("twotone", CASES)
    codes = played[4:132]
    ideal = post_twotone.intermodulation(spectrum.held(codes, POINTS), K1, K2, PERIODS // 2)
    banner = (CASES / "twotone.codes").read_text().splitlines()
    assert banner[0].startswith("# ==== twotone.codes:") and "Generated by" in banner[1]
    assert f"ideal IMD3 of the codes {ideal['imd3_dbc']:.2f} dBc" in banner[1]
    assert f"SFDR {ideal['sfdr_db']:.2f} dB" in banner[1]
    assert ideal["imd2_dbc"] == pytest.approx(10 * math.log10(post_twotone.FLOOR))


def test_codes_of_one_tone_are_refused():
    n = np.arange(PERIODS)
    with pytest.raises(MeasureError, match="not two tones of about one level"):
        post_twotone.check_twotone(np.round(63.5 + 63 * np.sin(2 * np.pi * K1 * n / PERIODS)), K1, K2, PERIODS)


def test_codes_off_their_bins_are_refused():
    n = np.arange(PERIODS)
    codes = np.round(63.5 + 31 * (np.sin(2 * np.pi * 9.3 * n / PERIODS) + np.sin(2 * np.pi * 11 * n / PERIODS)))
    with pytest.raises(MeasureError, match="whole numbers of cycles"):
        post_twotone.check_twotone(codes, K1, K2, PERIODS)


# ---- The post --------------------------------------------------------------------------------------------------------

def twotone_run(slip=0.0, delay=1.5e-9, pole=0.8e-9, step=20e-12, cubic=0.0):
    """(table, output, edges, played, settings) of a DAC playing the twotone case through a delay and a pole, its
    level of code c at 3.1 mV (c - 63.5) + cubic (3.1 mV (c - 63.5))^3, the clock `slip` s long a period."""
    played, settings = bench.codes("twotone", CASES)
    levels = 3.1e-3 * (played - 63.5)
    levels = levels + cubic * levels ** 3
    edges = FIRST + np.arange(len(played)) * (PERIOD + slip)
    time = np.arange(0, edges[-1] + PERIOD, step)
    output = np.full(len(time), levels[0])
    for k in range(1, len(played)):
        on = time > edges[k] + delay
        output[on] += (levels[k] - levels[k - 1]) * (1 - np.exp(-(time[on] - edges[k] - delay) / pole))
    return {"time": time}, output, edges, played, settings


def measured(run):
    record, codes, first, second, periods = post_twotone.record_of(*run)
    return post_twotone.measure(record, codes, first, second, periods // 2)


def test_a_perfect_dac_reads_the_codes_ceiling():
    found = measured(twotone_run())
    assert found["imd3_dbc"] == pytest.approx(found["imd3_codes_dbc"], abs=0.1)
    assert found["sfdr_db"] == pytest.approx(found["sfdr_codes_db"], abs=0.1)
    assert found["imd2_dbc"] < -200   # a linear DAC keeps the codes' antisymmetry
    # 31.65 codes of 3.1 mV each, less the hold's and the pole's loss at 6.875 MHz
    assert 95 < found["tone2_mv"] < found["tone1_mv"] < 99


def cubic_codes(cubic):
    """IMD3 of the held codes through the cubic: what the DAC's record reads, but for its hold and pole."""
    played, _ = bench.codes("twotone", CASES)
    levels = 3.1e-3 * (played[4:132] - 63.5)
    return post_twotone.intermodulation(spectrum.held(levels + cubic * levels ** 3, POINTS), K1, K2, 64)["imd3_dbc"]


def test_a_cubic_dac_reads_its_imd3():
    """A cubic of -1 /V^2 on the output puts IMD3 near -42 dBc, far above the codes' ceiling; the pole of 0.8 ns
    moves it by less than 0.1 dB."""
    found = measured(twotone_run(cubic=-1.0))
    assert found["imd3_dbc"] == pytest.approx(cubic_codes(-1.0), abs=0.1)
    assert -45 < found["imd3_dbc"] < -40


def test_the_post_prints_its_figures_from_the_record(tmp_path, monkeypatch, capsys):
    table, output, edges, played, settings = twotone_run(step=50e-12, cubic=-1.0)
    rises = FIRST + np.arange(len(played)) * PERIOD
    corners = np.sort(np.r_[rises - 25e-12, rises + 25e-12, rises + PERIOD / 2 - 25e-12, rises + PERIOD / 2 + 25e-12])
    clock = np.interp(table["time"], corners, np.resize([0.0, 1.2, 1.2, 0.0], len(corners)))
    write_table(tmp_path / "twotone.txt", {"time": table["time"], "v(outp)": output / 2 + 0.6,
                                           "v(outn)": -output / 2 + 0.6, "v(clk)": clock})
    (tmp_path / "cpu.txt").write_text("Total analysis time (seconds) = 700\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post_twotone.main([])
    found = figures(capsys.readouterr().out)
    assert list(found)[:4] == ["imd2_dbc", "imd2_bin", "imd3_dbc", "imd3_bin"]
    assert {"tone1_mv", "tone2_mv", "sfdr_db", "imd2_codes_dbc", "imd3_codes_dbc", "sfdr_codes_db",
            "cpu_s"} <= set(found)
    assert found["imd3_dbc"] == pytest.approx(cubic_codes(-1.0), abs=0.1)
    assert found["cpu_s"] == 700


def test_the_post_refuses_a_slipping_clock():
    with pytest.raises(MeasureError, match="not coherent"):
        measured(twotone_run(slip=5e-12))


def test_the_post_refuses_a_short_run():
    table, output, edges, played, settings = twotone_run()
    keep = table["time"] < edges[4 + 124]
    with pytest.raises(MeasureError, match="covers"):
        measured(({"time": table["time"][keep]}, output[keep], edges, played, settings))


def test_the_post_refuses_codes_that_are_not_the_two_tones():
    table, output, edges, played, settings = twotone_run()
    played = played.copy()
    played[4:132] = np.round(63.5 + 63 * np.sin(2 * np.pi * K1 * np.arange(128) / 128))
    with pytest.raises(MeasureError, match="not two tones"):
        measured((table, output, edges, played, settings))


@pytest.mark.parametrize("change, words", [
    ({"tone2": 11.5}, "whole counts"),
    ({"tone2": None}, "name no settling"),
    ({"settling": 0}, "no two-tone run"),
])
def test_the_post_refuses_garbled_settings(change, words):
    table, output, edges, played, settings = twotone_run(step=100e-12)
    settings = {key: value for key, value in {**settings, **change}.items() if value is not None}
    with pytest.raises(MeasureError, match=words):
        measured((table, output, edges, played, settings))


def test_the_post_refuses_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="does not exist"):
        post_twotone.main([])


def test_the_post_refuses_an_argument():
    with pytest.raises(MeasureError, match="usage"):
        post_twotone.main(["9"])


# ---- The plot's levels -----------------------------------------------------------------------------------------------

def test_the_plots_levels_agree_with_the_posts_figures():
    from measure import plots
    record, codes, first, second, periods = post_twotone.record_of(*twotone_run(cubic=-1.0))
    found = plots.twotone_levels(record, codes, first, second, periods, PERIOD)
    figures = found["figures"]
    assert found["level_dbc"][int(figures["imd3_bin"])] == pytest.approx(figures["imd3_dbc"], abs=1e-9)
    assert found["level_dbc"][int(figures["imd2_bin"])] == pytest.approx(figures["imd2_dbc"], abs=1e-9)
    assert found["frequency_mhz"][[first, second]] == pytest.approx([5.625, 6.875])
    assert len(found["level_dbc"]) == periods // 2 + 1


# ---- The model -------------------------------------------------------------------------------------------------------

def test_the_model_needs_its_parameters(tmp_path):
    with pytest.raises(MeasureError, match="do not exist"):
        twotone_model.model_figures(tmp_path / "none.params", tmp_path)


def test_the_table_sets_the_codes_ceiling_beside_both():
    transistors = {name: -60.0 for name, _, _ in twotone_model.FIGURES}
    model = {**{name: -70.0 for name, _, _ in twotone_model.FIGURES},
             "imd2_codes_dbc": -300.0, "imd3_codes_dbc": -73.46, "sfdr_codes_db": 48.11}
    lines = twotone_model.side_by_side(transistors, model)
    assert lines[0].split() == ["figure", "unit", "transistors", "model", "codes"]
    assert lines[2].split() == ["imd3_dbc", "dBc", "-60.00", "-70.00", "-73.46"]
    assert len(lines) == 1 + len(twotone_model.FIGURES)
