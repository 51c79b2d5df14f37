# ==== test_measure.py: spectrum, linearity, settling, glitch and records ====

import math

import numpy as np
import pytest

from measure import linearity, records, settling, spectrum
from measure.records import MeasureError


# ---- spectrum ---------------------------------------------------------------------------------------------------

def tone_with_spur(spur_dbc, spur_bin, tone_bin=7, periods=128, points=32):
    n = np.arange(periods * points) / points
    tone = np.sin(2 * np.pi * tone_bin * n / periods + 0.3)
    spur = 10 ** (spur_dbc / 20) * np.sin(2 * np.pi * spur_bin * n / periods + 1.1)
    return tone + spur + 0.25  # an offset, which the DC bin holds and SFDR leaves out


@pytest.mark.parametrize("spur_dbc, spur_bin", [(-48.4, 21), (-62.0, 14), (-30.0, 64), (-55.0, 1)])
def test_known_tone_gives_its_sfdr(spur_dbc, spur_bin):
    found, at = spectrum.sfdr(tone_with_spur(spur_dbc, spur_bin), 7, 64)
    assert found == pytest.approx(-spur_dbc, abs=1e-6)
    assert at == spur_bin


def test_spur_beyond_the_band_is_not_judged():
    record = tone_with_spur(-20.0, 65) + 10 ** (-60 / 20) * np.sin(2 * np.pi * 3 * np.arange(4096) / 4096)
    found, at = spectrum.sfdr(record, 7, 64)
    assert at == 3 and found == pytest.approx(60.0, abs=1e-6)


def test_resample_covers_exact_periods():
    period = 12.5e-9
    time = np.linspace(0, 130 * period, 20001)
    wave = np.sin(2 * np.pi * 7 * time / (128 * period))
    record = spectrum.resample(time, wave, period, period, 128, 32)
    assert len(record) == 4096
    found, _ = spectrum.sfdr(record, 7, 64)
    assert found > 60  # linear interpolation of a fine transient adds little


def test_ideal_codes_of_a_tone():
    n = np.arange(128)
    codes = np.clip(np.round(63.5 + 63.65 * np.sin(2 * np.pi * 7 * n / 128 + 0.0137)), 0, 127)
    found, _ = spectrum.sfdr(spectrum.held(codes, 32), 7, 64)
    assert 50 < found < 60


@pytest.mark.parametrize("record, words", [
    (np.r_[np.ones(100), np.nan, np.ones(27)], "finite"),
    (np.ones(4), "too short"),
])
def test_garbled_record_is_refused(record, words):
    with pytest.raises(MeasureError, match=words):
        spectrum.sfdr(record, 7, 64)


def test_resample_refuses_a_short_waveform():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasureError, match="covers"):
        spectrum.resample(time, np.sin(time), 0, 12.5e-9, 128, 32)


def test_resample_refuses_time_going_back():
    time = np.linspace(0, 2e-6, 1000)
    time[500] = time[10]
    with pytest.raises(MeasureError, match="time goes back"):
        spectrum.resample(time, np.sin(time), 0, 12.5e-9, 128, 32)


@pytest.mark.parametrize("periods, points", [(128, 1), (128, 32)])
def test_a_tone_at_the_records_nyquist_bin_reads_its_amplitude(periods, points):
    """(-1)^n has no mirror image: a tone of amplitude B in bin N/2 reads B^2, as a sine of amplitude B reads B^2."""
    n = np.arange(periods * points)
    size = len(n)
    tone = 0.8 * np.sin(2 * np.pi * 7 * n / size + 0.3)
    nyquist = 10 ** (-40 / 20) * 0.8 * (-1.0) ** n
    power = spectrum.spectrum(tone + nyquist + 0.1)
    assert power[7] == pytest.approx(0.8 ** 2, rel=1e-9)
    assert power[size // 2] == pytest.approx((10 ** (-40 / 20) * 0.8) ** 2, rel=1e-9)
    assert power[0] == pytest.approx(0.1 ** 2, rel=1e-9)
    found, at = spectrum.sfdr(tone + nyquist, 7, size // 2)
    assert at == size // 2 and found == pytest.approx(40.0, abs=1e-6)


def test_a_record_of_odd_length_has_no_nyquist_bin():
    n = np.arange(255)
    power = spectrum.spectrum(np.sin(2 * np.pi * 127 * n / 255) + 0.5 * np.sin(2 * np.pi * 3 * n / 255))
    assert power[127] == pytest.approx(1.0, rel=1e-9) and power[3] == pytest.approx(0.25, rel=1e-9)


def test_band_outside_the_record_is_refused():
    with pytest.raises(MeasureError, match="don't fit"):
        spectrum.sfdr(np.sin(np.arange(64)), 7, 64)


# ---- linearity --------------------------------------------------------------------------------------------------

def uneven_staircase():
    """A staircase with known errors: code 64 one LSB-half high, code 32 0.3 LSB low, all else on the line."""
    lsb = 3.12e-3
    values = np.arange(128) * lsb - 0.2
    values[64] += 0.5 * lsb
    values[32] -= 0.3 * lsb
    return values, lsb


def test_uneven_staircase_in_both_orders():
    values, lsb = uneven_staircase()
    codes = np.arange(128)
    up = linearity.endpoint(codes, values)
    down = linearity.endpoint(codes[::-1], values[::-1])
    for a, b in zip(up, down):
        np.testing.assert_allclose(a, b, rtol=0, atol=1e-12)
    inl, dnl, found = up
    assert found == pytest.approx(lsb)
    assert inl[64] == pytest.approx(0.5) and inl[32] == pytest.approx(-0.3)
    assert dnl[63] == pytest.approx(0.5) and dnl[64] == pytest.approx(-0.5)  # DNL[c] is dnl[c - 1]
    assert dnl[31] == pytest.approx(-0.3) and dnl[32] == pytest.approx(0.3)
    assert np.max(np.abs(inl)) == pytest.approx(0.5)


def test_shuffled_codes_give_the_same():
    values, _ = uneven_staircase()
    order = np.random.default_rng(7).permutation(128)
    shuffled = linearity.endpoint(order, values[order])
    for a, b in zip(linearity.endpoint(np.arange(128), values), shuffled):
        np.testing.assert_allclose(a, b, atol=1e-12)


@pytest.mark.parametrize("codes, values, words", [
    (np.arange(127), np.arange(127.0), "has 127"),
    (np.r_[np.arange(127), 5], np.arange(128.0), "missing \\[127\\]"),
    (np.arange(128), np.r_[np.arange(127.0), np.nan], "finite"),
    (np.arange(128), np.zeros(128), "no LSB"),
])
def test_garbled_sweep_is_refused(codes, values, words):
    with pytest.raises(MeasureError, match=words):
        linearity.endpoint(codes, values)


# ---- settling and glitch ----------------------------------------------------------------------------------------

def exponential_step(tau, delay, edge=10e-9, end=40e-9, full=0.396, points=40001):
    time = np.linspace(0, end, points)
    rise = 1 - np.exp(-np.clip(time - edge - delay, 0, None) / tau)
    return time, -full / 2 + full * rise


def test_settling_of_a_known_exponential():
    tau, delay = 0.6e-9, 0.5e-9
    time, wave = exponential_step(tau, delay)
    found, lsb, drift = settling.settle_time(time, wave, 10e-9, 127)
    assert lsb == pytest.approx(0.396 / 127, rel=1e-4)
    assert found == pytest.approx(delay + tau * math.log(254), abs=5e-12)
    assert drift < 1e-6


def test_settling_in_both_directions():
    time, wave = exponential_step(0.6e-9, 0.5e-9)
    up = settling.settle_time(time, wave, 10e-9, 127)
    down = settling.settle_time(time, -wave, 10e-9, 127)
    assert up == pytest.approx(down, abs=1e-15)


def test_known_drift_is_reported():
    """A settled step whose level then creeps by 0.06 LSB over the hold's second half (15 ns)."""
    time, wave = exponential_step(0.6e-9, 0.5e-9)
    lsb = 0.396 / 127
    wave = wave + 0.06 * lsb / 15e-9 * np.clip(time - 10e-9, 0, None)
    _, _, drift = settling.settle_time(time, wave, 10e-9, 127)
    assert drift == pytest.approx(0.06, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_drifting_output_is_not_settled(sign):
    """A fast step with a slow 1 LSB tail (20 ns) still moves over the hold's end: refused, either way."""
    time, wave = exponential_step(0.6e-9, 0.5e-9)
    lsb = 0.396 / 127
    wave = wave - lsb * np.exp(-np.clip(time - 10e-9, 0, None) / 20e-9) * (time > 10e-9)
    with pytest.raises(MeasureError, match="still drifts"):
        settling.settle_time(time, sign * wave, 10e-9, 127)


def test_step_before_the_edge_is_refused():
    """The output stepped 0.3 ns before the clock edge and is within 0.5 LSB of its final level at it: no 0 ns."""
    time, wave = exponential_step(0.05e-9, 0.0, edge=9.7e-9)
    with pytest.raises(MeasureError, match="already within"):
        settling.settle_time(time, wave, 10e-9, 127)


def test_step_long_before_the_edge_is_refused():
    """The output stepped 5 ns before the edge: what is left of a step is far below the full scale asked for."""
    time, wave = exponential_step(0.05e-9, 0.0, edge=5e-9)
    with pytest.raises(MeasureError, match="did not step"):
        settling.settle_time(time, wave, 10e-9, 127, least_step=0.2)


def test_unsettled_end_is_refused():
    time, wave = exponential_step(0.6e-9, 0.5e-9)
    wave[-1] += 0.01
    with pytest.raises(MeasureError, match="still outside"):
        settling.settle_time(time, wave, 10e-9, 127, after=0.1e-9)


def test_glitch_of_a_known_pulse():
    """A 1-LSB step with a rectangular dip of 197 mV for 10 ps before it: 1.97 pV*s, net -1.97 pV*s."""
    time = np.linspace(0, 40e-9, 400001)  # 0.1 ps steps
    lsb, edge = 3.12e-3, 10e-9
    wave = np.where(time >= edge + 1e-9, lsb, 0.0)
    dip = (time >= edge + 0.99e-9) & (time < edge + 1e-9)
    wave[dip] = -0.197
    impulse, net = settling.glitch_impulse(time, wave, edge)
    assert impulse == pytest.approx(1.97e-12, rel=0.02)
    assert net == pytest.approx(-1.97e-12, rel=0.02)


def doublet(first, second):
    """A 1-LSB step at 11 ns with a lobe of area `first` (V*s) before it and one of area `second` after it."""
    time = np.linspace(0, 40e-9, 400001)
    lsb = 3.12e-3
    wave = np.where(time >= 11e-9, lsb, 0.0)
    wave[(time >= 10.8e-9) & (time < 10.9e-9)] += first / 0.1e-9
    wave[(time >= 11.1e-9) & (time < 11.2e-9)] += second / 0.1e-9
    return time, wave


@pytest.mark.parametrize("first, second, impulse, net", [
    (1.0e-12, -0.6e-12, 1.0e-12, 0.4e-12),
    (-0.6e-12, 1.0e-12, 1.0e-12, 0.4e-12),
    (0.6e-12, -1.0e-12, 1.0e-12, -0.4e-12),
    (-1.0e-12, 0.6e-12, 1.0e-12, -0.4e-12),
])
def test_glitch_lobes_in_both_orders(first, second, impulse, net):
    time, wave = doublet(first, second)
    found, area = settling.glitch_impulse(time, wave, 10e-9)
    assert found == pytest.approx(impulse, rel=0.01)
    assert area == pytest.approx(net, rel=0.03)


def test_clean_step_has_no_glitch():
    time, wave = exponential_step(1e-15, 1e-9, full=3.12e-3)
    impulse, net = settling.glitch_impulse(time, wave, 10e-9)
    assert impulse < 1e-15 and abs(net) < 1e-15  # a 1 ps sample of the edge: under 0.001 pV*s


def test_flat_record_has_no_step():
    time = np.linspace(0, 40e-9, 1000)
    with pytest.raises(MeasureError, match="did not step"):
        settling.settle_time(time, np.zeros_like(time), 10e-9, 127)
    with pytest.raises(MeasureError, match="did not step"):
        settling.glitch_impulse(time, np.zeros_like(time), 10e-9)


def test_short_hold_is_refused():
    time, wave = exponential_step(0.6e-9, 0.5e-9, end=10.5e-9, points=1001)
    with pytest.raises(MeasureError, match="does not hold"):
        settling.settle_time(time, wave, 10e-9, 127)


# ---- the records that benches write ------------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


def test_a_good_record(tmp_path):
    path = write(tmp_path, " time v(outp) v(outn)\n 0 0.1 0.2\n 1e-9 0.15 0.25\n")
    table = records.read_table(path, ["time", "v(outp)", "v(outn)"])
    np.testing.assert_allclose(table["v(outn)"], [0.2, 0.25])


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (" time v(outp)\n", "no data"),
    (" time v(outp)\n 0 0.1\n 1e-9 nan\n", "not a finite number"),
    (" time v(outp)\n 0 0.1\n 2e-9 0.2\n 1e-9 0.3\n", "time goes back"),
    (" time v(outn)\n 0 0.1\n", "no column v\\(outp\\)"),
    (" time v(outp)\n 0 0.1\n 1e-9\n", "has 1 fields"),
    (" time v(outp)\n 0 0.1\n 1e-9 0.2x\n", "not a number"),
    (" time v(outp)\n 0 0.1\n 1e-9 0.2", "cut off"),
    (" time v(outp)\n 0 0.1\n 1e-9 0.2e", "cut off"),
    (" time v(outp)\n 0 0.1\n 1e-9 0.2e\n", "not a number"),
    (" time v(outp)\n 0 0.1\n 1e-9 0.2 0.3\n", "has 3 fields"),
])
def test_garbled_records_are_refused(tmp_path, text, words):
    with pytest.raises(MeasureError, match=words):
        records.read_table(write(tmp_path, text), ["time", "v(outp)"])


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        records.read_table(tmp_path / "none.txt", ["time"])


def test_a_figure_that_is_not_finite_is_not_printed(capsys):
    with pytest.raises(MeasureError):
        records.say("sfdr_db", float("nan"))
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("figures", [
    {"sfdr_db": float("nan"), "spur_bin": 21.0},
    {"spur_bin": 21.0, "sfdr_db": float("inf")},
    {"spur_bin": 21.0, "sfdr_db": "57"},
    {},
])
def test_a_bad_figure_prints_none(capsys, figures):
    with pytest.raises(MeasureError):
        records.report(figures)
    assert capsys.readouterr().out == ""


def test_figures_are_printed_in_order(capsys):
    records.report({"sfdr_db": 57.08, "spur_bin": 21})
    assert capsys.readouterr().out == "sfdr_db = 57.08\nspur_bin = 21\n"
