# ==== test_model_bench.py: the model bench's parameter extraction ====

import numpy as np
import pytest

from measure import model_bench as bench
from measure.records import MeasureError


# ---- DC records ------------------------------------------------------------------------------------------------------

def dc_text(skip=None, extra=""):
    lines = ["load_p_v 0.198120", "load_n_v 0.099060", "none 1e-10 1e-09"]
    lines += [f"bit {bit} {4e-6 * 2 ** bit + 1e-10:.9e} {1e-09 + 1e-10 * 2 ** bit:.9e}" for bit in range(7)]
    return "\n".join(line for line in lines if not (skip and line.startswith(skip))) + "\n" + extra


def test_dc_parameters_take_out_the_junctions(tmp_path):
    path = tmp_path / "model_dc.txt"
    path.write_text(dc_text())
    parameters, loads = bench.dc_parameters(bench.read_dc(path))
    assert loads == pytest.approx([390.0, 390.0])
    assert parameters["load_ohm"] == pytest.approx(1 / (1 / 390.0 + 1e-9), rel=1e-12)
    for bit in range(7):
        assert parameters[f"bit{bit}_current_a"] == pytest.approx(4e-6 * 2 ** bit, rel=1e-9)
        assert parameters[f"bit{bit}_conductance_s"] == pytest.approx(1e-10 * 2 ** bit, rel=1e-6)


@pytest.mark.parametrize("skip", ["none", "bit 6", "load_n_v"])
def test_dc_record_missing_a_line_fails(tmp_path, skip):
    path = tmp_path / "model_dc.txt"
    path.write_text(dc_text(skip=skip))
    with pytest.raises(MeasureError):
        bench.read_dc(path)


@pytest.mark.parametrize("extra", ["bit 3 4e-6\n", "bit 2 1e-5 2e-9\n", "bit 7 1e-5 2e-9\n", "load_p_v nan?\n"])
def test_dc_record_garbled_or_repeated_fails(tmp_path, extra):
    path = tmp_path / "model_dc.txt"
    path.write_text(dc_text(extra=extra))
    with pytest.raises(MeasureError):
        bench.read_dc(path)


def test_dc_record_absent_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_dc(tmp_path / "model_dc.txt")


def test_a_bit_at_twice_its_current_fails(tmp_path):
    path = tmp_path / "model_dc.txt"
    path.write_text(dc_text().replace(f"bit 3 {4e-6 * 8 + 1e-10:.9e}", f"bit 3 {8e-6 * 8:.9e}"))
    with pytest.raises(MeasureError):
        bench.dc_parameters(bench.read_dc(path))


# ---- Steps -----------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("before, after, found", [(3, 7, (2, True)), (7, 3, (2, False)), (0, 64, (6, True)),
                                                  (127, 126, (0, False))])
def test_switched_bit(before, after, found):
    assert bench.switched_bit(before, after) == found


@pytest.mark.parametrize("before, after", [(0, 3), (5, 5), (64, 63)])
def test_a_step_of_other_than_one_bit_fails(before, after):
    with pytest.raises(MeasureError):
        bench.switched_bit(before, after)


def test_switch_delay_either_way():
    time = np.linspace(0, 20e-9, 20001)
    falling = np.clip(1.2 - (time - 10.3e-9) / 100e-12 * 1.2, 0, 1.2)
    rising = 1.2 - falling
    # lines cross where falling = rising = 0.6 V: 10.35 ns, 0.35 ns after the edge at 10 ns
    assert bench.switch_delay(time, falling, rising, 10e-9, 12.5e-9) == pytest.approx(0.35e-9, abs=2e-12)
    assert bench.switch_delay(time, rising, falling, 10e-9, 12.5e-9) == pytest.approx(0.35e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        bench.switch_delay(time, falling, rising, 10.5e-9, 12.5e-9)


def exponential(offsets, start, final, delay, constant):
    return bench.single_pole(offsets, start, final, delay, constant)


@pytest.mark.parametrize("start, final", [(0.0, 0.1), (0.1, 0.0), (0.15, 0.05)])
def test_settle_constant_finds_the_pole(start, final):
    offsets = np.arange(0, 12.4e-9, 1e-12)
    values = exponential(offsets, start, final, 0.4e-9, 0.5e-9)
    assert bench.settle_constant(offsets, values, start, final, 0.4e-9) == pytest.approx(0.5e-9, rel=1e-3)


def test_settle_constant_of_a_flat_output_fails():
    offsets = np.arange(0, 12.4e-9, 1e-12)
    with pytest.raises(MeasureError):
        bench.settle_constant(offsets, np.zeros_like(offsets), 0.0, 0.0, 0.4e-9)
    with pytest.raises(MeasureError):
        bench.settle_constant(offsets, np.zeros_like(offsets), 0.1, 0.0 + 0.2, 0.4e-9)


def synthetic_steps(empty=0.45e-9, per_unit=0.5e-12, pulse=0.0, per_unit2=0.0, charge=None, toggle=None,
                    toggle_tau=1e-9):
    """Every bit once each way, one pole each side, a pulse of area `pulse` on outp at each rise, a pulse of area
    charge(bit, rise) on outp at every step if `charge` is given (late, clear of the time-constant fit), and a toggle
    charge of toggle(bit) V*s a unit if `toggle` is given, shaped as the model shapes it (half on each output)."""
    offsets = np.arange(0, 12.4e-9, 1e-12)
    steps, code = [], 0
    sequence = [(1 << (bit + 1)) - 1 for bit in range(7)] + [127 - ((1 << (bit + 1)) - 1) for bit in range(7)]
    for edge, after in enumerate(sequence, start=2):
        bit, rise = bench.switched_bit(code, after)
        delay = 0.40e-9 + 1e-12 * bit + (2e-12 if rise else 0.0)
        record = {"edge": edge, "bit": bit, "rise": rise, "offsets": offsets, "delay": delay,
                  "units": {"p": after, "n": 127 - after}}
        for side, before_units, after_units in (("p", code, after), ("n", 127 - code, 127 - after)):
            start, final = 1.56e-3 * before_units, 1.56e-3 * after_units
            values = exponential(offsets, start, final, delay, empty + per_unit * after_units
                                 + per_unit2 * after_units ** 2)
            if side == "p" and rise:
                values = values + np.where((offsets >= 1e-9) & (offsets < 1.1e-9), pulse / 0.1e-9, 0.0)
            if toggle is not None:
                constant = empty + per_unit * after_units + per_unit2 * after_units ** 2
                values = values + (1 if side == "p" else -1) * 2 ** bit * toggle(bit) / 2 * bench.toggle_response(
                    offsets, delay, toggle_tau, constant)
            if side == "p" and charge is not None:
                values = values + np.where((offsets >= 6e-9) & (offsets < 6.1e-9), charge(bit, rise) / 0.1e-9, 0.0)
            record[side], record[f"start_{side}"], record[f"final_{side}"] = values, start, final
        steps.append(record)
        code = after
    return steps


def test_time_constants_against_units():
    empty, per_unit, per_unit2, misfit = bench.time_constants(synthetic_steps(0.45e-9, 0.5e-12, per_unit2=1e-14))
    assert empty == pytest.approx(0.45e-9, rel=2e-3)
    assert per_unit == pytest.approx(0.5e-12, rel=3e-2)
    assert per_unit2 == pytest.approx(1e-14, rel=3e-2)
    assert misfit < 1e-12


def test_glitch_area_and_its_sign():
    steps = synthetic_steps(pulse=2e-12)
    rises = [record for record in steps if record["rise"]]
    falls = [record for record in steps if not record["rise"]]
    for record in rises:
        assert bench.glitch(record, (0.45e-9, 0.5e-12, 0.0)) == pytest.approx(2e-12, rel=2e-2)
    for record in falls:
        assert abs(bench.glitch(record, (0.45e-9, 0.5e-12, 0.0))) < 2e-14
    swapped = dict(rises[0], p=rises[0]["n"], n=rises[0]["p"], start_p=rises[0]["start_n"], start_n=rises[0]["start_p"],
                   final_p=rises[0]["final_n"], final_n=rises[0]["final_p"],
                   units={"p": rises[0]["units"]["n"], "n": rises[0]["units"]["p"]})
    assert bench.glitch(swapped, (0.45e-9, 0.5e-12, 0.0)) == pytest.approx(-2e-12, rel=2e-2)


def test_skew_is_the_largest_against_bit_0_either_way():
    steps = synthetic_steps(toggle=lambda bit: -0.05e-12)
    found, skew, _ = bench.step_parameters(steps)
    assert skew == pytest.approx(6e-12, abs=1e-15)
    for record in steps:
        if record["bit"] == 3 and not record["rise"]:
            record["delay"] += 9e-12
    assert bench.step_parameters(steps)[1] == pytest.approx(12e-12, abs=1e-15)
    for record in steps:
        if record["bit"] == 0 and record["rise"]:
            record["delay"] += 30e-12
    # bit 0 rising now 432 ps against bit 1 rising at 403 ps
    assert bench.step_parameters(steps)[1] == pytest.approx(29e-12, abs=1e-15)
    assert found["bit6_delay_rise_s"] == pytest.approx(0.408e-9, abs=1e-15)


LAW = (0.45e-9, 0.5e-12, 0.0)


def test_switching_charge_splits_toggle_cost_from_direction():
    # bit k: n (T_k + S) when it turns on, n (T_k - S) when it turns off
    toggles = [-0.08e-12, -0.05e-12, 0.0, 0.02e-12, -0.06e-12, -0.065e-12, -0.05e-12]
    steer = -1.25e-12
    steps = synthetic_steps(charge=lambda bit, rise: 2 ** bit * (toggles[bit] + (steer if rise else -steer)))
    found, found_steer, spread = bench.switching_charge(steps, LAW)
    for bit in range(7):
        assert found[bit] == pytest.approx(toggles[bit], abs=2e-16)
    assert found_steer == pytest.approx(steer, rel=1e-3)
    assert spread < 1e-14


def test_switching_charge_direction_is_the_unit_weighted_mean():
    # bit 6's direction-dependent part 0.1 pV*s a unit larger: the mean moves by 64/127 of it, and what bit 6 departs
    # from it (0.1 x 63/127 a unit, 64 units) is the spread, with no toggle cost read from it
    steer = -1.2e-12
    steps = synthetic_steps(charge=lambda bit, rise: 2 ** bit * (1 if rise else -1)
                            * (steer - (0.1e-12 if bit == 6 else 0)))
    found, found_steer, spread = bench.switching_charge(steps, LAW)
    assert found_steer == pytest.approx(steer - 0.1e-12 * 64 / 127, rel=1e-3)
    assert spread == pytest.approx(64 * 0.1e-12 * 63 / 127, rel=1e-2)
    assert max(abs(value) for value in found.values()) < 2e-16


def test_switching_charge_needs_mirrored_steps():
    steps = synthetic_steps()
    for record in steps:
        if record["bit"] == 2 and not record["rise"]:
            record["units"] = {"p": record["units"]["p"] + 1, "n": record["units"]["n"] - 1}
    with pytest.raises(MeasureError, match="mirror"):
        bench.switching_charge(steps, LAW)
    with pytest.raises(MeasureError, match="once each way"):
        bench.switching_charge([record for record in synthetic_steps() if record["bit"] != 4 or record["rise"]], LAW)


def test_toggle_constant_is_the_drive_that_shaped_it():
    for constant in (0.3e-9, 1.2e-9, 2e-9):
        steps = synthetic_steps(toggle=lambda bit: -0.06e-12 - 0.002e-12 * bit, toggle_tau=constant)
        toggles, _, _ = bench.switching_charge(steps, LAW)
        assert toggles[2] == pytest.approx(-0.064e-12, rel=1e-3)
        found, misfit = bench.toggle_constant(steps, LAW, toggles)
        assert found == pytest.approx(constant, rel=1e-2)
        assert misfit < 1e-3


def test_toggle_constant_of_no_toggle_charge_fails():
    steps = synthetic_steps(charge=lambda bit, rise: 2 ** bit * (-1e-12 if rise else 1e-12))
    toggles, _, _ = bench.switching_charge(steps, LAW)
    with pytest.raises(MeasureError, match="toggle charge"):
        bench.toggle_constant(steps, LAW, toggles)


def test_step_parameters_carry_the_switching_charge():
    steps = synthetic_steps(charge=lambda bit, rise: 2 ** bit * (-1e-12 if rise else 1e-12),
                            toggle=lambda bit: -0.03e-12, toggle_tau=1.5e-9)
    found, _, fits = bench.step_parameters(steps)
    assert found["steer_unit_vs"] == pytest.approx(-1e-12, rel=1e-3)
    assert found["bit3_toggle_vs"] == pytest.approx(-0.03e-12, rel=1e-2)
    assert found["toggle_tau_s"] == pytest.approx(1.5e-9, rel=2e-2)
    assert not any("glitch" in name for name in found)
    assert set(found) | {f"bit{bit}_{name}" for bit in range(7) for name in ("current_a", "conductance_s")} \
        | {"load_ohm"} == set(bench.ORDER)
    assert fits["spread"] < 1e-14 and fits["toggle_misfit"] < 1e-2


def test_parameters_missing_a_name_fail(tmp_path):
    parameters = {name: 1.0 for name in bench.ORDER}
    bench.write_parameters(tmp_path / "paidac.params", parameters, "typical")
    lines = (tmp_path / "paidac.params").read_text().splitlines()
    assert lines[1].startswith("# Generated by") and len(lines) == 2 + len(bench.ORDER)
    del parameters["bit6_delay_fall_s"]
    with pytest.raises(MeasureError):
        bench.write_parameters(tmp_path / "paidac.params", parameters, "typical")


def test_a_finished_run_is_one_that_printed_its_figures(tmp_path):
    with pytest.raises(MeasureError, match="has not run"):
        bench.finished_run(tmp_path)
    (tmp_path / "paidac.params").write_text("load_ohm 390\n")
    with pytest.raises(MeasureError, match="did not finish"):
        bench.finished_run(tmp_path)
    (tmp_path / "command.log").write_text("sfdr_db = 57.2\nmodel bench: the model failed on sfdr_tone31\n")
    with pytest.raises(MeasureError, match="did not finish"):
        bench.finished_run(tmp_path)
    (tmp_path / "command.log").write_text("sfdr_db = 57.2\nsfdr31_db = 52.9\nskew_ps = 14.2\n")
    assert bench.finished_run(tmp_path) == tmp_path / "paidac.params"


def test_the_model_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "PLAY", tmp_path / "nothing")
    with pytest.raises(MeasureError):
        bench.play(tmp_path, tmp_path / "paidac.params", "sfdr_tone7")


# ---- What the model lacks --------------------------------------------------------------------------------------------

def tone_record(spur=0.0, spur_bin=21, samples=4096):
    n = np.arange(samples)
    return np.sin(2 * np.pi * 7 * n / samples) + spur * np.sin(2 * np.pi * spur_bin * n / samples + 0.3)


@pytest.mark.parametrize("transistors, model", [(1e-3, 0.0), (0.0, 1e-3)])
def test_lack_of_a_spur_either_side(transistors, model):
    from measure import model_gap
    level, found = model_gap.lack(tone_record(transistors), tone_record(model), 7, 64)
    assert found == 21
    assert level == pytest.approx(-60.0, abs=0.01)


def test_lack_of_a_spur_in_both_is_none():
    from measure import model_gap
    level, _ = model_gap.lack(tone_record(1e-3), tone_record(1e-3), 7, 64)
    assert level < -250


def test_lack_of_records_unlike_in_length_fails():
    from measure import model_gap
    with pytest.raises(MeasureError):
        model_gap.lack(tone_record(), tone_record(samples=2048), 7, 64)


def test_gap_prints_each_records_sfdr_and_analog_spur(tmp_path, monkeypatch):
    from measure import model_gap, spectrum
    from measure.bench import codes
    played, settings = codes("sfdr_tone31")
    settling, periods = int(settings["settling"]), int(settings["periods"])
    clean = spectrum.held(played[settling:settling + periods], model_gap.POINTS) * 3.1e-3
    n = np.arange(clean.size)
    # the transistors carry a spur at bin 21, 60 dB under the tone's amplitude, that the model lacks
    spur = 1e-3 * 0.197 * np.sin(2 * np.pi * 21 * n / clean.size + 0.3)
    monkeypatch.setattr(model_gap, "transistor_record", lambda folder, cycles: (clean + spur, played, settings))
    monkeypatch.setattr(bench, "play", lambda folder, parameters, name: (played, settings, clean))
    (tmp_path / "paidac.params").write_text("")
    (tmp_path / "command.log").write_text("sfdr_db = 57.2\nsfdr31_db = 52.9\n")
    figures = model_gap.gap(tmp_path / "transistors", tmp_path, 31)
    # against the held tone's own bin, which holding lowers by its sinc
    expected = 10 * np.log10(spectrum.spectrum(spur)[21] / spectrum.spectrum(clean + spur)[31])
    assert figures["lack_bin"] == 21 and figures["lack_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["analog_spur_transistors_bin"] == 21
    assert figures["analog_spur_transistors_dbc"] == pytest.approx(expected, abs=0.2)
    assert figures["analog_spur_model_dbc"] < -200
    assert figures["sfdr_model_db"] == pytest.approx(spectrum.sfdr(clean, 31, 64)[0])
    with pytest.raises(MeasureError):
        model_gap.gap(tmp_path / "transistors", tmp_path / "none", 31)


# ---- Steps from a whole record ---------------------------------------------------------------------------------------

SEQUENCE = [0, 0] + [(1 << (bit + 1)) - 1 for bit in range(7)] + [127] + [127 - ((1 << (bit + 1)) - 1) for bit in range(7)]
PERIOD, FIRST, LSB = 12.5e-9, 10e-9, 1.56e-3


def whole_record(feed_on=2e-4, feed_off=-1e-4, tau=0.5e-9, delay=0.4e-9):
    """Outputs of the one-bit steps with one pole each, and a clock feedthrough pulse at every edge on each output.

    The pulse's height on an output is feed_on for each unit steered to it before the edge and feed_off for each unit
    elsewhere.
    """
    time = np.arange(0.0, FIRST + len(SEQUENCE) * PERIOD, 1e-12)
    table = {"time": time, "v(outp)": np.zeros_like(time), "v(outn)": np.zeros_like(time)}
    table["v(outn)"] += 127 * LSB
    code = 0
    for edge, after in enumerate(SEQUENCE):
        moment = FIRST + edge * PERIOD
        since = time - moment - delay
        change = np.where(since > 0, 1 - np.exp(-np.clip(since, 0, None) / tau), 0.0)
        table["v(outp)"] += (after - code) * LSB * change
        table["v(outn)"] -= (after - code) * LSB * change
        # half-picosecond ends, so that every pulse holds exactly 200 samples of the 1 ps grid
        pulse = ((time >= moment + 10.5e-12) & (time < moment + 210.5e-12)).astype(float)
        table["v(outp)"] += (feed_on * code + feed_off * (127 - code)) * pulse
        table["v(outn)"] += (feed_on * (127 - code) + feed_off * code) * pulse
        code = after
    for bit in range(7):
        level = np.zeros_like(time)
        for edge, after in enumerate(SEQUENCE):
            moment = FIRST + edge * PERIOD + delay
            before = SEQUENCE[edge - 1] if edge else 0
            if (after ^ before) >> bit & 1:
                ramp = np.clip((time - moment) / 100e-12 + 0.5, 0, 1)
                level = level + (ramp if after >> bit & 1 else -ramp)
        table[f"v(xdut.xcore.swp{bit})"] = 1.2 * (1 - level)
        table[f"v(xdut.xcore.swn{bit})"] = 1.2 * level
    edges = FIRST + np.arange(len(SEQUENCE)) * PERIOD
    return table, edges


def test_steps_lose_the_code_dependent_feedthrough():
    table, edges = whole_record()
    steps = bench.step_records(table, edges, np.array(SEQUENCE),
                               {"period_s": PERIOD, "idle_low": 1, "idle_high": 9})
    assert len(steps) == 14
    for record in steps:
        assert record["delay"] == pytest.approx(0.4e-9, abs=2e-12)
        # The pulse follows the steering before the edge, as the idle edges are taken from each step: nothing is
        # left, whichever way the bit moves, so that no toggle cost is read from the clock's feedthrough.
        assert bench.glitch(record, (0.5e-9, 0.0, 0.0)) == pytest.approx(0.0, abs=2e-15)
    toggles, _, _ = bench.switching_charge(steps, (0.5e-9, 0.0, 0.0))
    assert max(abs(value) for value in toggles.values()) < 1e-17


def test_steps_without_an_idle_edge_at_127_fail():
    table, edges = whole_record()
    with pytest.raises(MeasureError):
        bench.step_records(table, edges, np.array(SEQUENCE), {"period_s": PERIOD, "idle_low": 1, "idle_high": 8})
