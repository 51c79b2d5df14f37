# ==== test_spur.py: coherence checks and the analog spur level ====

from pathlib import Path

import numpy as np
import pytest

from measure import bench, spectrum
from measure.records import MeasureError

PERIOD, POINTS, PERIODS = 12.5e-9, 32, 128
CASES = Path(__file__).resolve().parent / "cases"


def tone_codes(cycles=7):
    codes, settings = bench.codes(f"sfdr_tone{cycles}", CASES)
    settling = int(settings["settling"])
    return codes[settling:settling + PERIODS]


def perfect(codes, delay, pole, lsb=3.1e-3, offset=-0.2, settle=16):
    """A perfect DAC at the record's instants: each code change a step through `delay` (s) and a pole `pole` (s).

    Written as a sum of step responses from a settled start, apart from the measured code's own recursion.
    """
    played = np.r_[codes[-settle:], codes].astype(float)
    time = settle * PERIOD + np.arange(len(codes) * POINTS) * PERIOD / POINTS
    wave = np.full(len(time), played[0])
    for k in range(1, len(played)):
        start = k * PERIOD + delay
        on = time > start
        wave[on] += (played[k] - played[k - 1]) * (1 - np.exp(-(time[on] - start) / pole))
    return lsb * wave + offset


def tone(level_dbc, bin, phase=0.4, amplitude=63.55 * 3.1e-3):
    n = np.arange(PERIODS * POINTS) / POINTS
    return 10 ** (level_dbc / 20) * amplitude * np.sin(2 * np.pi * bin * n / PERIODS + phase)


# ---- Coherence -------------------------------------------------------------------------------------------------------

def test_the_stimulus_tones_are_coherent():
    spectrum.check_tone(tone_codes(7), 7, PERIODS)
    spectrum.check_tone(tone_codes(31), 31, PERIODS)


@pytest.mark.parametrize("cycles", [7.02, 7.5])
def test_a_tone_between_bins_is_refused(cycles):
    n = np.arange(PERIODS)
    codes = np.clip(np.round(63.5 + 63.5 * np.sin(2 * np.pi * cycles * n / PERIODS)), 0, 127)
    with pytest.raises(MeasureError, match="not a tone of a whole number"):
        spectrum.check_tone(codes, 7, PERIODS)


@pytest.mark.parametrize("codes, cycles, words", [
    (np.arange(PERIODS), 7.5, "not a whole number"),
    (np.arange(PERIODS), 64, "not a whole number"),
    (np.arange(100), 7, "holds 100 codes"),
    (np.r_[np.arange(127.0), np.nan], 7, "not a number"),
])
def test_garbled_tone_is_refused(codes, cycles, words):
    with pytest.raises(MeasureError, match=words):
        spectrum.check_tone(codes, cycles, PERIODS)


def test_a_clock_on_its_grid_passes():
    edges = 210e-9 + np.arange(PERIODS + 1) * PERIOD
    edges[40] += 0.05 * PERIOD / POINTS  # half the allowed slip
    spectrum.check_clock(edges, PERIOD, POINTS)


@pytest.mark.parametrize("edges", [
    210e-9 + np.arange(PERIODS + 1) * PERIOD * 1.0005,              # 6 ps long a period: 0.8 ns over the record
    210e-9 + np.arange(PERIODS + 1) * PERIOD + np.r_[np.zeros(64), np.full(65, 60e-12)],
])
def test_a_slipping_clock_is_refused(edges):
    with pytest.raises(MeasureError, match="not coherent"):
        spectrum.check_clock(edges, PERIOD, POINTS)


def test_garbled_clock_is_refused():
    with pytest.raises(MeasureError, match="too few"):
        spectrum.check_clock([210e-9], PERIOD, POINTS)
    with pytest.raises(MeasureError, match="too few"):
        spectrum.check_clock([210e-9, np.nan], PERIOD, POINTS)


# ---- Analog spur level -----------------------------------------------------------------------------------------------

def test_a_perfect_dac_has_no_analog_spur():
    codes = tone_codes()
    record = perfect(codes, 1.5e-9, 0.8e-9)
    level, _, (gain, offset, delay, pole) = spectrum.analog_spur(record, codes, POINTS, 7, 64)
    assert level < -100
    assert gain == pytest.approx(3.1e-3, rel=1e-4) and offset == pytest.approx(-0.2, abs=1e-5)
    assert delay * PERIOD == pytest.approx(1.5e-9, rel=1e-3) and pole * PERIOD == pytest.approx(0.8e-9, rel=1e-3)


def test_the_unfitted_subtraction_reads_the_filter():
    """The held codes without delay and pole leave about -62 dBc of a perfect DAC: what the fit removes."""
    codes = tone_codes()
    record = perfect(codes, 1.5e-9, 0.8e-9)
    shape = spectrum.held(codes, POINTS)
    gain, offset = np.polyfit(shape, record, 1)
    level, _ = spectrum.largest_spur(record - gain * shape - offset, spectrum.spectrum(record)[7], 7, 64)
    assert -64 < level < -60


@pytest.mark.parametrize("planted, bin", [(-55.0, 21), (-70.0, 14), (-50.0, 0)])
def test_a_planted_spur_reads_its_level(planted, bin):
    codes = tone_codes()
    record = perfect(codes, 1.5e-9, 0.8e-9)
    tone_level = 10 * np.log10(spectrum.spectrum(record)[7] / spectrum.spectrum(tone(0.0, 7))[7])
    extra = tone(planted, bin) if bin else np.full(len(record), 10 ** (planted / 20) * 63.55 * 3.1e-3)
    level, found, _ = spectrum.analog_spur(record + extra, codes, POINTS, 7, 64)
    # A DC term is taken by the fitted offset; a spur in a bin reads its level against the record's own tone.
    if bin:
        assert found == bin and level == pytest.approx(planted - tone_level, abs=0.5)
    else:
        assert level < -100


@pytest.mark.parametrize("first, second", [((-55.0, 14), (-58.0, 21)), ((-58.0, 14), (-55.0, 21))])
def test_the_larger_of_two_spurs_in_both_orders(first, second):
    codes = tone_codes()
    record = perfect(codes, 1.5e-9, 0.8e-9) + tone(*first) + tone(*second, phase=1.3)
    level, found, _ = spectrum.analog_spur(record, codes, POINTS, 7, 64)
    louder = max(first, second)
    assert found == louder[1] and level == pytest.approx(louder[0], abs=0.5)


def test_a_code_dependent_gain_reads_its_second_harmonic():
    """Code c weighs c (1 + e (c - 63.5) / 63.5): a second harmonic e A / (2 x 63.5 (1 + e)) of the tone."""
    codes = tone_codes()
    bend = 0.02
    record = perfect(codes * (1 + bend * (codes - 63.5) / 63.5), 1.5e-9, 0.8e-9)
    level, found, _ = spectrum.analog_spur(record, codes, POINTS, 7, 64)
    assert found == 14
    assert level == pytest.approx(20 * np.log10(bend * 63.55 / (2 * 63.5 * (1 + bend))), abs=0.5)


@pytest.mark.parametrize("record, codes, words", [
    (np.zeros(4095), np.zeros(128), "not 128 codes x 32"),
    (np.r_[np.zeros(4095), np.nan], np.arange(128.0), "finite"),
    (np.zeros(4096), np.r_[np.zeros(127), np.nan], "too few, or not all numbers"),
    (np.zeros(64), np.zeros(2), "too few"),
    (np.zeros(4096), np.arange(128.0), "no tone"),
])
def test_garbled_spur_input_is_refused(record, codes, words):
    with pytest.raises(MeasureError, match=words):
        spectrum.analog_spur(record, codes, POINTS, 7, 64)


# ---- Toggle cost -----------------------------------------------------------------------------------------------------

COSTS = np.array([-0.54, -0.45, -0.40, -0.33, -0.27, -0.22, -0.18]) * 1e-12   # V*s a unit, bits 0 to 6


def toggle_areas(codes, costs=COSTS, constant=0.0):
    """The area that each edge of a periodic record adds: each bit's toggled units times its cost, plus a constant."""
    return spectrum.toggled_units(codes) @ costs + constant


def test_toggled_units_count_both_ways():
    units = spectrum.toggled_units([0, 127, 63, 64, 64, 1])
    assert units.tolist()[0] == [1, 0, 0, 0, 0, 0, 0]      # from the last code, 1, to 0
    assert units.sum(axis=1).tolist() == [1, 127, 64, 127, 0, 65]


def test_toggle_cost_of_exact_areas():
    """Each edge's area put in one sample of its period: the fit returns the costs and the constant exactly."""
    codes = tone_codes()
    residual = np.zeros(PERIODS * POINTS)
    residual[np.arange(PERIODS) * POINTS + 5] = toggle_areas(codes, constant=0.07e-12) / (PERIOD / POINTS)
    costs, constant = spectrum.toggle_cost(residual, codes, POINTS, PERIOD)
    assert costs == pytest.approx(COSTS, rel=1e-9, abs=1e-21)
    assert constant == pytest.approx(0.07e-12, rel=1e-9)


def test_toggle_cost_leaves_out_the_direction_dependent_part():
    """A pair that switches as mirror images adds equal and opposite areas on the two ways: no toggle cost."""
    codes = tone_codes()
    signed = np.diff(np.r_[codes[-1], codes])
    residual = np.zeros(PERIODS * POINTS)
    residual[np.arange(PERIODS) * POINTS + 5] = 0.3e-12 * signed / (PERIOD / POINTS)
    costs, _ = spectrum.toggle_cost(residual, codes, POINTS, PERIOD)
    assert np.max(np.abs(costs)) < 0.03 * 0.3e-12


def impulses(codes, areas, delay=0.6e-9, width=0.4e-9):
    """A record's worth of rectangular pulses, each edge's area spread over `width` from `delay` after its edge."""
    instants = np.arange(PERIODS * POINTS) * PERIOD / POINTS
    into = instants % PERIOD
    on = (into >= delay) & (into < delay + width)
    wave = np.zeros(len(instants))
    wave[on] = np.repeat(areas, POINTS)[on] / (on.reshape(PERIODS, POINTS)[0].sum() * PERIOD / POINTS)
    return wave


def test_toggle_cost_through_the_analog_spur_fit():
    """A perfect DAC with a known cost a toggled unit: the residue of the fitted model returns it."""
    codes = tone_codes()
    record = perfect(codes, 1.5e-9, 0.8e-9) + impulses(codes, toggle_areas(codes, constant=0.05e-12))
    _, _, parameters = spectrum.analog_spur(record, codes, POINTS, 7, 64)
    costs, _ = spectrum.toggle_cost(spectrum.residue(record, codes, POINTS, parameters), codes, POINTS, PERIOD)
    assert costs == pytest.approx(COSTS, abs=0.01e-12)


def test_a_bit_that_never_toggles_has_no_toggle_cost():
    codes = tone_codes() // 2                     # 0 to 63: bit 6 stays low
    with pytest.raises(MeasureError, match="bit 6 never toggles"):
        spectrum.toggle_cost(np.zeros(PERIODS * POINTS), codes, POINTS, PERIOD)


def test_bits_that_always_toggle_together_have_no_toggle_cost():
    codes = np.resize([0, 127], PERIODS)          # every bit toggles at every edge: each column is the constant's
    with pytest.raises(MeasureError, match="not independent"):
        spectrum.toggle_cost(np.zeros(PERIODS * POINTS), codes, POINTS, PERIOD)


def test_a_garbled_residue_has_no_toggle_cost():
    with pytest.raises(MeasureError, match="not 128 codes x 32"):
        spectrum.toggle_cost(np.zeros(4095), tone_codes(), POINTS, PERIOD)
