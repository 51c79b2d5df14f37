# ==== test_posts.py: the benches' posts on records of known answer ====

import math
from pathlib import Path

import numpy as np
import pytest

from measure import bench, post_function, post_rout, post_sfdr, post_static, post_step
from measure.records import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD, FIRST = 12.5e-9, 10e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def run_in(monkeypatch, folder, vdd=1.2, cpu="Total analysis time (seconds) = 812.5\n"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    if cpu is not None:
        (Path(folder) / "cpu.txt").write_text(cpu)


# ---- Analysis time ---------------------------------------------------------------------------------------------------

def test_analysis_time_a_period(tmp_path):
    (tmp_path / "cpu.txt").write_text("Total analysis time (seconds) = 812.5\n")
    found = bench.cpu_figures(np.array([0.0, 1.6725e-6]), PERIOD, tmp_path)
    assert found == {"cpu_s": 812.5, "cpu_s_per_period": pytest.approx(812.5 / 133.8)}


@pytest.mark.parametrize("text, words", [
    (None, "wrote no analysis time"),
    ("", "no single line"),
    ("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n", "no single line"),
    ("Total analysis time (seconds) = x1\n", "not a number"),
    ("Total analysis time (seconds) = 0\n", "no run"),
])
def test_a_missing_or_garbled_analysis_time_is_refused(tmp_path, text, words):
    if text is not None:
        (tmp_path / "cpu.txt").write_text(text)
    with pytest.raises(MeasureError, match=words):
        bench.cpu_figures(np.array([0.0, 1e-6]), PERIOD, tmp_path)


# ---- Stimuli ---------------------------------------------------------------------------------------------------------

def test_the_committed_cases_read_whole():
    played, settings = bench.codes("function_seq", CASES)
    assert len(played) == settings["codes"] and settings["period_s"] == PERIOD and settings["first_edge_s"] == FIRST
    first, count = int(settings["scored_edge"]), int(settings["scored"])
    assert FIRST + first * PERIOD == pytest.approx(1.51e-6) and len(played) == first + count
    assert sorted(played[first:first + count]) == sorted(post_function_sequence())
    for cycles in (7, 31):
        _, settings = bench.codes(f"sfdr_tone{cycles}", CASES)
        assert (settings["cycles"], settings["periods"], settings["settling"]) == (cycles, 128, 4)
    played, settings = bench.codes("function_op", CASES)
    first, count = int(settings["scored_edge"]), int(settings["scored"])
    assert (first, count, len(played)) == (4, 24, 28) and list(played[first:]) == post_function_sequence()
    assert list(played[:first]) == list(played[-first:])   # the lead-in plays the sequence's last codes


def post_function_sequence():
    return [0, 127, 1, 126, 2, 125, 4, 123, 8, 119, 16, 111, 32, 95, 63, 64, 85, 42, 127, 0, 96, 31, 112, 15]


@pytest.mark.parametrize("text, words", [
    ("# period_s 1.25e-08 first_edge_s 1e-08 codes 3\n1\n2\n", "disagree"),
    ("# period_s 1.25e-08 first_edge_s 1e-08 codes 2\n1\nx\n", "not a code"),
    ("# period_s 1.25e-08 first_edge_s 1e-08\n1\n", "no line"),
    ("# period_s 1.25e-08 first_edge_s 1e-08 codes two\n1\n", "not a number"),
    ("# period_s 1.25e-08 first_edge_s 1e-08 codes 1 scored\n1\n", "pairs"),
    ("# period_s 1.25e-08 first_edge_s 1e-08 codes 1\n128\n", "outside"),
])
def test_garbled_codes_are_refused(tmp_path, text, words):
    (tmp_path / "case.codes").write_text(text)
    with pytest.raises(MeasureError, match=words):
        bench.codes("case", tmp_path)


def test_missing_codes_are_refused(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        bench.codes("none", tmp_path)


# ---- rout ------------------------------------------------------------------------------------------------------------

WINDOWS = "before 1.9E-06 2E-06\nhigh 2.15E-06 2.25E-06\nafter 2.4E-06 2.5E-06\nlevels 0.19 0.21\n"


def rout_record(folder, slope=0.0, gate=0.0, full=508e-6, rout=20e6, windows=WINDOWS):
    """I(IOP) of a current source of `rout` under the deck's IOP steps, drifting `slope` A/s, gates at their rails."""
    time = np.arange(0, 2.6e-6, 1e-9)
    iop = np.interp(time, [0, 2.0e-6, 2.05e-6, 2.25e-6, 2.3e-6, 2.5e-6, 2.55e-6, 2.6e-6],
                    [0.19, 0.19, 0.21, 0.21, 0.19, 0.19, 0.2, 0.2])
    columns = {"time": time, "i(viop)": full - (iop - 0.19) / rout + slope * time}
    for bit in range(7):
        columns[f"v(xdut.swp{bit})"] = np.full(len(time), gate)
        columns[f"v(xdut.swn{bit})"] = np.full(len(time), 1.2)
    write_table(folder / "rout.txt", columns)
    (folder / "rout_windows.txt").write_text(windows)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("slope", [0.0, 1e-3, -1e-3])
def test_rout_of_a_known_source(tmp_path, monkeypatch, capsys, slope):
    """20 MOhm: 20 mV moves I(IOP) by 1 nA; a linear drift of 1 nA/us either way cancels in the mean of two plateaus."""
    rout_record(tmp_path, slope)
    run_in(monkeypatch, tmp_path)
    post_rout.main()
    found = figures(capsys.readouterr().out)
    assert found["rout_kohm"] == pytest.approx(20e3, rel=1e-6)
    assert found["drift_na"] == pytest.approx(slope * 0.5e-6 * 1e9, abs=1e-6)


@pytest.mark.parametrize("options, words", [
    ({"gate": 0.08}, "switch gates away"),
    ({"full": 450e-6}, "outside 508 uA"),
    ({"rout": -20e6}, "did not fall"),
])
def test_rout_refuses_a_wrong_state_and_prints_nothing(tmp_path, monkeypatch, capsys, options, words):
    rout_record(tmp_path, **options)
    run_in(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match=words):
        post_rout.main()
    assert capsys.readouterr().out == ""


def test_rout_windows_as_the_deck_writes_them(tmp_path):
    (tmp_path / "rout_windows.txt").write_text(WINDOWS)
    found = post_rout.windows(tmp_path / "rout_windows.txt")
    assert found == {"before": (1.9e-6, 2e-6), "high": (2.15e-6, 2.25e-6), "after": (2.4e-6, 2.5e-6), "levels": (0.19, 0.21)}


def test_rout_takes_its_step_from_the_deck(tmp_path, monkeypatch, capsys):
    """The same record read with levels 10 mV apart in place of 20 mV: half the resistance."""
    rout_record(tmp_path, windows=WINDOWS.replace("levels 0.19 0.21", "levels 0.19 0.20"))
    run_in(monkeypatch, tmp_path)
    post_rout.main()
    assert figures(capsys.readouterr().out)["rout_kohm"] == pytest.approx(10e3, rel=1e-6)


@pytest.mark.parametrize("text, words", [
    ("before 1.9E-06 2E-06\nhigh 2.15E-06 2.25E-06\nafter 2.4E-06 2.5E-06\n", "no levels"),
    ("before 1.9E-06 2E-06\nhigh 2.15E-06 2.25E-06\nafter 2.4E-06 2.5E-06\nlevels 0.21 0.19\n", "do not rise"),
    ("before 1.9E-06 2E-06\nhigh 2.15E-06 2.25E-06\nlevels 0.19 0.21\n", "no window of after"),
    ("before 1.9E-06 2E-06\nhigh 2.15E-06 x\nafter 2.4E-06 2.5E-06\n", "not a number"),
    ("before 1.9E-06 2E-06\nbefore 1.9E-06 2E-06\nafter 2.4E-06 2.5E-06\n", "once each"),
    ("before 2E-06 1.9E-06\nhigh 2.15E-06 2.25E-06\nafter 2.4E-06 2.5E-06\n", "empty"),
    ("before 1.9E-06 2E-06\nhigh 2.45E-06 2.55E-06\nafter 2.4E-06 2.5E-06\nlevels 0.19 0.21\n", "order"),
    ("before 1.9E-06 2E-06 3\nhigh 2.15E-06 2.25E-06\nafter 2.4E-06 2.5E-06\n", "once each"),
])
def test_garbled_windows_are_refused(tmp_path, text, words):
    (tmp_path / "rout_windows.txt").write_text(text)
    with pytest.raises(MeasureError, match=words):
        post_rout.windows(tmp_path / "rout_windows.txt")


def test_missing_windows_are_refused(tmp_path, monkeypatch):
    rout_record(tmp_path)
    (tmp_path / "rout_windows.txt").unlink()
    run_in(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="no plateau windows"):
        post_rout.main()


# ---- static ---------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("planted", [{64: 0.4, 32: -0.25}, {64: -0.25, 32: 0.4}])
def test_static_reads_a_planted_inl(tmp_path, monkeypatch, capsys, planted):
    played, settings = bench.codes("static_ramp", CASES)
    edges = FIRST + np.arange(len(played)) * PERIOD
    time = np.arange(0, edges[-1] + PERIOD, 0.1e-9)
    level = -0.198 + played * 3.12e-3 + np.array([planted.get(code, 0.0) for code in played]) * 3.12e-3
    held = np.where(time < edges[0] + 1e-9, level[0], level[np.clip(np.searchsorted(edges + 1e-9, time) - 1, 0, None)])
    clock = np.where(((time - FIRST) % PERIOD < PERIOD / 2) & (time >= FIRST), 1.2, 0.0)
    write_table(tmp_path / "static.txt", {"time": time, "v(outp)": held / 2, "v(outn)": -held / 2, "v(clk)": clock})
    run_in(monkeypatch, tmp_path)
    post_static.main()
    found = figures(capsys.readouterr().out)
    worst = max(planted, key=lambda code: abs(planted[code]))
    assert found["inl_lsb"] == pytest.approx(0.4, abs=1e-4) and found["inl_code"] == worst
    assert found["dnl_lsb"] == pytest.approx(0.4, abs=1e-4)
    assert found["lsb_mv"] == pytest.approx(3.12, rel=1e-5)


# ---- function --------------------------------------------------------------------------------------------------------

SCORED = 120


def readings(errors):
    """The function sequence scored from edge 120, 3.12 mV an LSB from -198 mV, with {code: error in LSB} planted."""
    played, settings = bench.codes("function_seq", CASES)
    assert settings["scored_edge"] == SCORED and settings["scored"] == 24
    values = -0.198 + played * 3.12e-3
    for code, error in errors.items():
        values[SCORED:][played[SCORED:] == code] += error * 3.12e-3
    return played, values


@pytest.mark.parametrize("errors, worst, code", [
    ({}, 0.0, None),
    ({42: 0.3, 85: -0.2}, 0.3, 42),
    ({42: 0.2, 85: -0.3}, 0.3, 85),
])
def test_function_scores_the_largest_error(errors, worst, code):
    played, values = readings(errors)
    found = post_function.score(played, values, None, SCORED, 24)
    assert found["fs_diff_mv"] == pytest.approx(127 * 3.12, rel=1e-9)
    assert found["code_error_lsb"] == pytest.approx(worst, abs=1e-9)
    if code is not None:
        assert found["worst_code"] == code


def test_function_leaves_out_the_power_up():
    played, values = readings({})
    values[:SCORED] += 0.05  # the codes before the scored edge are far off
    assert post_function.score(played, values, None, SCORED, 24)["code_error_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, count, words", [(124, 24, "the stimulus has 144"), (122, 4, "no code 0 or no code 127")])
def test_function_refuses_a_window_it_cannot_score(first, count, words):
    played, values = readings({})
    with pytest.raises(MeasureError, match=words):
        post_function.score(played, values, None, first, count)


def test_function_refuses_an_output_upside_down():
    played, values = readings({})
    with pytest.raises(MeasureError, match="not above"):
        post_function.score(played, -values, None, SCORED, 24)


@pytest.mark.parametrize("slope", [0.5e-3 / 300e-9, -0.5e-3 / 300e-9])
def test_bias_drift_leaves_out_the_kicks(slope):
    """VBP moves 0.5 mV over the window, either way, with a 5 mV kick 1 ns after each edge that is gone at the read."""
    edges = 1.51e-6 + np.arange(24) * PERIOD
    time = np.arange(1.5e-6, 1.82e-6, 10e-12)
    bias = 0.638 + slope * (time - edges[0])
    for edge in edges:
        bias[(time >= edge + 1e-9) & (time < edge + 2e-9)] += 5e-3
    instants = edges + PERIOD - 0.1e-9
    drift, span = post_function.bias_drift(time, bias, edges[0], instants)
    assert drift == pytest.approx(0.5e-3 * (instants[-1] - instants[0]) / 300e-9, rel=1e-3)
    assert span == pytest.approx(5e-3 + abs(slope) * 295e-9, rel=0.01)  # the first kick or the last, and the ramp


@pytest.mark.parametrize("case", ["function_seq", "function_op"])
def test_function_reads_the_case_the_deck_played(tmp_path, case):
    (tmp_path / "function_case.txt").write_text(case + "\n")
    assert post_function.played_case(tmp_path) == case


@pytest.mark.parametrize("text, words", [(None, "wrote no case"), ("", "names no case"),
                                         ("function_seq function_op\n", "names no case"), ("step\n", "names no case")])
def test_function_refuses_a_case_it_does_not_know(tmp_path, text, words):
    if text is not None:
        (tmp_path / "function_case.txt").write_text(text)
    with pytest.raises(MeasureError, match=words):
        post_function.played_case(tmp_path)


def function_run(folder, case, error_lsb=0.0):
    """function.txt of a DAC that plays `case` with `error_lsb` on code 42, VBP flat."""
    played, settings = bench.codes(case, CASES)
    edges = FIRST + np.arange(len(played)) * PERIOD
    time = np.arange(0, edges[-1] + PERIOD, 0.1e-9)
    level = -0.198 + (played + error_lsb * (played == 42)) * 3.12e-3
    held = np.where(time < edges[0] + 1e-9, level[0], level[np.clip(np.searchsorted(edges + 1e-9, time) - 1, 0, None)])
    clock = np.where(((time - FIRST) % PERIOD < PERIOD / 2) & (time >= FIRST), 1.2, 0.0)
    write_table(folder / "function.txt", {"time": time, "v(outp)": held / 2, "v(outn)": -held / 2, "v(clk)": clock,
                                          "v(xdut.xcore.vbp)": np.full(len(time), 0.64)})
    (folder / "function_case.txt").write_text(case + "\n")


@pytest.mark.parametrize("case, scored_from, power_up", [("function_seq", 1.51, 1.0), ("function_op", 0.06, 0.0)])
def test_function_scores_the_case_it_played(tmp_path, monkeypatch, capsys, case, scored_from, power_up):
    function_run(tmp_path, case, error_lsb=0.3)
    run_in(monkeypatch, tmp_path)
    post_function.main()
    found = figures(capsys.readouterr().out)
    assert found["code_error_lsb"] == pytest.approx(0.3, abs=0.01) and found["worst_code"] == 42
    assert found["scored_from_us"] == pytest.approx(scored_from, abs=1e-3) and found["from_power_up"] == power_up


def test_function_refuses_a_record_of_the_other_case(tmp_path, monkeypatch):
    function_run(tmp_path, "function_op")
    (tmp_path / "function_case.txt").write_text("function_seq\n")
    run_in(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="rose 28 times"):
        post_function.main()


def test_bias_drift_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError, match="too few points"):
        post_function.bias_drift(time, np.zeros(100), 1.5e-6, np.array([1.6e-6, 1.7e-6]))


# ---- sfdr ------------------------------------------------------------------------------------------------------------

def tone_run(cycles=7, slip=0.0, delay=1.5e-9, pole=0.8e-9, step=20e-12):
    """(table, output, edges, played, settings) of a perfect DAC playing a tone case, the clock `slip` s long a period."""
    played, settings = bench.codes(f"sfdr_tone{cycles}", CASES)
    edges = FIRST + np.arange(len(played)) * (PERIOD + slip)
    time = np.arange(0, edges[-1] + PERIOD, step)
    output = np.full(len(time), played[0] * 3.1e-3 - 0.2)
    for k in range(1, len(played)):
        on = time > edges[k] + delay
        output[on] += (played[k] - played[k - 1]) * 3.1e-3 * (1 - np.exp(-(time[on] - edges[k] - delay) / pole))
    return {"time": time}, output, edges, played, settings


def test_sfdr_of_a_perfect_dac():
    found = post_sfdr.measure(*tone_run(), "sfdr_db")
    assert found["sfdr_db"] == pytest.approx(57.12, abs=0.1)  # the codes' own ceiling
    assert found["analog_spur_dbc"] < -90
    assert found["fit_delay_ns"] == pytest.approx(1.5, abs=0.01) and found["fit_pole_ns"] == pytest.approx(0.8, abs=0.01)
    assert found["fit_lsb_mv"] == pytest.approx(3.1, rel=1e-3)


def test_sfdr_prints_its_figures_from_the_record(tmp_path, monkeypatch, capsys):
    """The post on a run folder: SFDR, analog spur, toggle cost of every bit, analysis time a period."""
    table, output, edges, played, settings = tone_run(step=50e-12)
    rises = FIRST + np.arange(len(played)) * PERIOD
    corners = np.sort(np.r_[rises - 25e-12, rises + 25e-12, rises + PERIOD / 2 - 25e-12, rises + PERIOD / 2 + 25e-12])
    clock = np.interp(table["time"], corners, np.resize([0.0, 1.08, 1.08, 0.0], len(corners)))
    write_table(tmp_path / "sfdr.txt", {"time": table["time"], "v(outp)": output / 2, "v(outn)": -output / 2,
                                        "v(clk)": clock})
    run_in(monkeypatch, tmp_path, vdd=1.08)
    post_sfdr.main([])
    found = figures(capsys.readouterr().out)
    assert found["sfdr_db"] == pytest.approx(57.12, abs=0.1) and found["analog_spur_dbc"] < -90
    assert {f"toggle_cost_bit{bit}_pvs" for bit in range(7)} <= set(found)
    assert found["toggle_cost_pvs"] < 1e-3
    assert found["cpu_s_per_period"] == pytest.approx(812.5 / (table["time"][-1] / PERIOD))


def test_sfdr31_of_a_perfect_dac():
    found = post_sfdr.measure(*tone_run(31), "sfdr31_db")
    assert found["sfdr31_db"] == pytest.approx(56.25, abs=0.3) and found["analog_spur_dbc"] < -90


def test_sfdr_refuses_a_slipping_clock():
    with pytest.raises(MeasureError, match="not coherent"):
        post_sfdr.measure(*tone_run(slip=5e-12), "sfdr_db")


def test_sfdr_refuses_a_tone_off_its_bin():
    table, output, edges, played, settings = tone_run()
    settings = dict(settings, cycles=7.5)
    with pytest.raises(MeasureError, match="whole number"):
        post_sfdr.measure(table, output, edges, played, settings, "sfdr_db")


def test_sfdr_refuses_codes_that_are_not_the_tone():
    table, output, edges, played, settings = tone_run()
    played = played.copy()
    settling = int(settings["settling"])
    played[settling:settling + 128] = np.clip(np.round(63.5 + 63.5 * np.sin(2 * np.pi * 7.3 * np.arange(128) / 128)), 0, 127)
    with pytest.raises(MeasureError, match="not a tone"):
        post_sfdr.measure(table, output, edges, played, settings, "sfdr_db")


def test_sfdr_refuses_a_short_run():
    table, output, edges, played, settings = tone_run()
    keep = table["time"] < edges[int(settings["settling"]) + 124]
    with pytest.raises(MeasureError, match="covers"):
        post_sfdr.measure({"time": table["time"][keep]}, output[keep], edges, played, settings, "sfdr_db")


def test_sfdr_refuses_a_wrong_argument():
    with pytest.raises(MeasureError, match="usage"):
        post_sfdr.main(["seven"])


# ---- step ------------------------------------------------------------------------------------------------------------

def step_run(tau_up=0.6e-9, tau_down=0.6e-9, tails=((0.025, 0.15), (0.02, 0.17)), kicks=(0.07e-3, 1.9e-3),
             late=3e-12, vdd=1.2):
    """A step record of known answer, as post_step reads it.

    Each code change is an exponential from 0.5 ns after its edge (tau_up rising, tau_down falling); 63 to 64 is a
    sharp step with a 10 ps dip of 100 mV before it (1 pV*s). Each switching bit's gate lines cross at vdd / 2, 0.3 ns after the edge, bit 6
    `late` s later. Each tail rises and then dips by its (rise, dip) after every edge; VBP and VBC move by their kick
    after each full-scale step.
    """
    played, settings = bench.codes("step", CASES)
    edges = FIRST + np.arange(len(played)) * PERIOD
    time = np.arange(0, edges[-1] + PERIOD, 2e-12)
    lsb = 3.12e-3
    output = np.full(len(time), (played[0] - 63.5) * lsb)
    columns = {"time": time}
    for k in range(1, len(played)):
        change = (played[k] - played[k - 1]) * lsb
        if change:
            tau = 1e-12 if k == 12 else tau_up if change > 0 else tau_down
            on = time > edges[k] + 0.5e-9
            output[on] += change * (1 - np.exp(-(time[on] - edges[k] - 0.5e-9) / tau))
    output[(time >= edges[12] + 0.4e-9) & (time < edges[12] + 0.41e-9)] -= 0.1
    columns["v(outp)"], columns["v(outn)"] = output / 2, -output / 2
    columns["v(clk)"] = np.where(((time - FIRST) % PERIOD < PERIOD / 2) & (time >= FIRST), vdd, 0.0)
    for bit in range(7):
        states = [(int(code) >> bit) & 1 for code in played]
        swp = np.full(len(time), 0.0 if states[0] else vdd)  # SWP low steers the bit's units to IOP
        for k in range(1, len(played)):
            if states[k] != states[k - 1]:
                at = edges[k] + 0.3e-9 + (late if bit == 6 else 0.0)
                share = np.clip((time - at) / 50e-12 + 0.5, 0, 1)
                old, new = (vdd, 0.0) if states[k] else (0.0, vdd)
                swp = np.where(time >= at - 25e-12, old + (new - old) * share, swp)
        columns[f"v(xdut.xcore.swp{bit})"] = swp
        columns[f"v(xdut.xcore.swn{bit})"] = vdd - swp
    for name, (rise, dip) in zip(["tail6", "tail0"], tails):
        tail = np.full(len(time), 0.74)
        for edge in edges[1:]:
            tail[(time >= edge + 0.2e-9) & (time < edge + 0.3e-9)] += rise
            tail[(time >= edge + 0.4e-9) & (time < edge + 0.5e-9)] -= dip
        columns[name] = tail
    for name, kick in zip(["vbp", "vbc"], kicks):
        bias = np.full(len(time), 0.6)
        for edge in (edges[3], edges[6]):
            bias[(time >= edge + 1e-9) & (time < edge + 2e-9)] += kick
        columns[name] = bias
    columns["v(vdd)"] = np.full(len(time), vdd)
    return columns, output, edges, played, settings


def test_step_of_known_answer():
    columns, output, edges, played, settings = step_run()
    found = post_step.measure(columns, output, edges, played, PERIOD)
    assert found["settle_ns"] == pytest.approx(0.5 + 0.6 * math.log(254), abs=0.01)
    assert found["settle_drift_lsb"] < 1e-6
    assert found["glitch_pvs"] == pytest.approx(1.0, rel=0.05)
    assert found["glitch_net_pvs"] == pytest.approx(-1.0, rel=0.05)
    assert found["skew_ps"] == pytest.approx(3.0, abs=0.1)
    assert found["crossing_v"] == pytest.approx(0.6, abs=1e-3)
    assert found["tail_rise_mv"] == pytest.approx(25.0) and found["tail_dip_mv"] == pytest.approx(170.0)
    assert found["tail_excursion_mv"] == pytest.approx(170.0)
    assert found["vbp_kick_mv"] == pytest.approx(0.07) and found["vbc_kick_mv"] == pytest.approx(1.9)
    assert found["bias_kick_mv"] == pytest.approx(1.9)


@pytest.mark.parametrize("dips, words", [
    ({"swp3": -0.30, "swn5": 0.10}, (300.0, 100.0)),
    ({"swp3": -0.02, "swn5": 0.25}, (20.0, 250.0)),
    ({}, (0.0, 0.0)),
])
def test_step_reads_the_gates_beyond_the_rails(dips, words):
    """A line pushed below VSS or above VDD for 20 ps: the furthest either way over all fourteen lines."""
    columns, output, edges, played, _ = step_run(vdd=1.08)
    for name, push in dips.items():
        line = columns[f"v(xdut.xcore.{name})"]
        at = (columns["time"] >= edges[12] + 0.5e-9) & (columns["time"] < edges[12] + 0.52e-9)
        line[at] = (0.0 if push < 0 else 1.08) + push
    found = post_step.measure(columns, output, edges, played, PERIOD)
    assert (found["rail_below_mv"], found["rail_above_mv"]) == pytest.approx(words, abs=1e-9)
    assert found["rail_excursion_mv"] == pytest.approx(max(words), abs=1e-9)


def test_step_reads_the_rails_against_the_recorded_supply():
    """The same lines against a VDD 0.1 V lower read 0.1 V above it."""
    columns, output, edges, played, _ = step_run(vdd=1.2)
    columns["v(vdd)"] = columns["v(vdd)"] - 0.1
    found = post_step.measure(columns, output, edges, played, PERIOD)
    assert found["rail_above_mv"] == pytest.approx(100.0, abs=1e-9)


def test_step_refuses_a_record_without_its_supply(tmp_path, monkeypatch, capsys):
    columns, *_ = step_run()
    thin = {name: values[::50] for name, values in columns.items() if name != "v(vdd)"}
    write_table(tmp_path / "step.txt", thin)
    run_in(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="no column v.vdd."):
        post_step.main()
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("order", [0, 1])
def test_step_worsts_in_both_orders(order):
    taus = (0.6e-9, 0.8e-9)[::(1 if order else -1)]
    tails = ((0.025, 0.15), (0.03, 0.12))[::(1 if order else -1)]
    columns, output, edges, played, _ = step_run(*taus, tails=tails, kicks=((0.3e-3, 0.2e-3), (0.2e-3, 0.3e-3))[order])
    found = post_step.measure(columns, output, edges, played, PERIOD)
    assert found["settle_ns"] == pytest.approx(0.5 + 0.8 * math.log(254), abs=0.01)
    assert found["tail_rise_mv"] == pytest.approx(30.0) and found["tail_dip_mv"] == pytest.approx(150.0)
    assert found["bias_kick_mv"] == pytest.approx(0.3)


def test_step_late_bit6_reads_its_skew_either_way():
    for late in (5e-12, -5e-12):
        columns, output, edges, played, _ = step_run(late=late)
        assert post_step.measure(columns, output, edges, played, PERIOD)["skew_ps"] == pytest.approx(5.0, abs=0.1)


def test_step_refuses_a_drifting_level():
    columns, output, edges, played, _ = step_run()
    output = output + 3.12e-3 * 0.3 * np.clip((columns["time"] - edges[3]) / 37.5e-9, 0, 1) * (columns["time"] < edges[6])
    with pytest.raises(MeasureError, match="still drifts"):
        post_step.measure(columns, output, edges, played, PERIOD)


def test_step_reads_its_record_by_the_new_names(tmp_path, monkeypatch, capsys):
    columns, *_ = step_run()
    thin = {name: values[::5] for name, values in columns.items()}  # 10 ps a sample
    write_table(tmp_path / "step.txt", thin)
    run_in(monkeypatch, tmp_path)
    post_step.main()
    found = figures(capsys.readouterr().out)
    assert {"tail_rise_mv", "tail_dip_mv", "vbp_kick_mv", "vbc_kick_mv", "settle_drift_lsb", "glitch_net_pvs",
            "rail_excursion_mv", "cpu_s", "cpu_s_per_period"} <= set(found)


def test_step_refuses_an_old_record(tmp_path, monkeypatch, capsys):
    columns, *_ = step_run()
    thin = {name: values[::50] for name, values in columns.items() if name != "tail6"}
    write_table(tmp_path / "step.txt", thin)
    run_in(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="no column tail6"):
        post_step.main()
    assert capsys.readouterr().out == ""
