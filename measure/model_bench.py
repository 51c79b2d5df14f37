# ==== model_bench.py: the model's parameters from block simulations ====
# At the sign-off's corner: the array and bias at DC (each bit's current and conductance) and the loads; the whole
# DAC clocked one bit a step (each bit's switch delay into its drawn line, the output's time constant against the
# units conducting into it, and the switching charge: each bit's toggle cost and the direction-dependent charge a
# unit). The parameters go to paidac.params in the run folder, and the Verilator model plays the sfdr benches' tones
# on their grid through the same spectrum.

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import settling, spectrum
from measure.bench import (ROOT, clock_edges, codes, command_deck, run_folder, run_ngspice, signoff_cells,
                           write_codes)
from measure.records import MeasureError, crossings, read_table, report

DC_DECK     = ROOT / "benches" / "model_dc.sp"
STEPS_DECK  = ROOT / "benches" / "model_steps.sp"
PLAY        = ROOT / "build" / "model" / "play" / "Vpaidac_play"
STEPS       = "model_steps"
TONES       = {7: "sfdr_tone7", 31: "sfdr_tone31"}
GLITCH      = ("step", 12)  # the step bench's codes and its 63-to-64 edge
GLITCH_STEP = 25e-12        # the model's sampling of the step bench's codes, s
BITS        = 7
UNIT        = 4e-6        # designed unit current, A
LOAD_P_A    = 508e-6      # the DC deck's currents into the two loads
LOAD_N_A    = 254e-6
HELD        = 0.2         # IOP's upper level in the DC deck, V
GRID        = 1e-12       # resampling step of the steps' waveforms, s
LEVEL       = 0.5e-9      # a level is the mean over this, s
READ_BEFORE = 0.1e-9      # a period's record ends this long before the next edge, s
FIT_FROM    = 0.3         # time-constant fit: the share of the step still to go, from ...
FIT_TO      = 0.03        # ... down to
FIT_UNITS   = 16          # least units moved by a step whose settling or toggle charge is fitted
TOGGLE_TAUS = (0.05e-9, 10e-9)  # the range of the toggle charge's constant, s
LINES       = [f"v(xdut.xcore.sw{side}{bit})" for side in "pn" for bit in range(BITS)]


# ---- DC: currents, conductances, loads -------------------------------------------------------------------------------

def read_dc(path):
    """{'load_p_v', 'load_n_v': V, 'none': (A, S), bit: (A, S)} from the DC deck's model_dc.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the DC deck wrote nothing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in ("load_p_v", "load_n_v") and len(words) == 2:
                key, value = words[0], float(words[1])
            elif words[0] == "none" and len(words) == 3:
                key, value = "none", (float(words[1]), float(words[2]))
            elif words[0] == "bit" and len(words) == 4 and words[1].isdigit() and int(words[1]) < BITS:
                key, value = int(words[1]), (float(words[2]), float(words[3]))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a load, 'none' or bit line: "
                               f"{line.strip()[:80]}") from None
        if key in found:
            raise MeasureError(f"{path}: line {number} repeats {key}")
        found[key] = value
    wanted = ["load_p_v", "load_n_v", "none", *range(BITS)]
    missing = [str(key) for key in wanted if key not in found]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    return found


def dc_parameters(found):
    """The model's load, currents and conductances from the DC records.

    The switches' junctions on an output draw a code-independent current and conductance ('none': no bit steered
    there); they are taken out of each bit and the conductance is put beside the load.
    """
    base_current, base_conductance = found["none"]
    loads = [found["load_p_v"] / LOAD_P_A, found["load_n_v"] / LOAD_N_A]
    if min(loads) <= 0:
        raise MeasureError(f"a load reads {min(loads):.4g} ohm")
    load = 1.0 / (1.0 / np.mean(loads) + base_conductance)
    parameters = {"load_ohm": float(load)}
    for bit in range(BITS):
        current, conductance = found[bit]
        current -= base_current
        conductance -= base_conductance
        designed = UNIT * 2 ** bit
        if not 0.8 * designed < current < 1.2 * designed:
            raise MeasureError(f"bit {bit} carries {current * 1e6:.4g} uA, not about {designed * 1e6:g} uA")
        parameters[f"bit{bit}_current_a"] = float(current)
        parameters[f"bit{bit}_conductance_s"] = float(conductance)
    return parameters, loads


# ---- Steps: delays, time constants, glitches -------------------------------------------------------------------------

def switched_bit(before, after):
    """(bit, True for 0 -> 1) of a code change that moves exactly one bit."""
    changed = int(before) ^ int(after)
    if changed == 0 or changed & (changed - 1):
        raise MeasureError(f"the step {before} -> {after} does not move exactly one bit")
    bit = changed.bit_length() - 1
    return bit, bool(int(after) & changed)


def switch_delay(time, swp, swn, edge, period):
    """Seconds from a clock edge to the first crossing of the bit's two switch-gate lines within the period."""
    difference = swp - swn
    instants = np.sort(np.r_[crossings(time, difference, 0.0, rising=True),
                             crossings(time, difference, 0.0, rising=False)])
    inside = instants[(instants > edge) & (instants < edge + period)]
    if not len(inside):
        raise MeasureError(f"the switch-gate lines do not cross within the period after the edge at "
                           f"{edge * 1e9:.4g} ns")
    return float(inside[0] - edge)


def settle_constant(offsets, values, start, final, delay):
    """Time constant of the exponential tail: a log-linear fit while FIT_FROM to FIT_TO of the step is still to go."""
    if abs(final - start) <= 0:
        raise MeasureError("a step that does not move has no time constant")
    remaining = (values - final) / (start - final)
    after = offsets > delay
    below = np.nonzero(after & (remaining < FIT_FROM))[0]
    if not len(below):
        raise MeasureError("the output never comes within FIT_FROM of its final level")
    first = below[0]
    end = np.nonzero((np.arange(len(remaining)) > first) & (remaining < FIT_TO))[0]
    if not len(end):
        raise MeasureError("the output never comes within FIT_TO of its final level")
    span = slice(first, end[0])
    if end[0] - first < 20 or np.any(remaining[span] <= 0):
        raise MeasureError("the output's tail rings or is too short to fit a time constant")
    slope = np.polyfit(offsets[span], np.log(remaining[span]), 1)[0]
    if slope >= 0:
        raise MeasureError("the output's tail does not decay")
    return float(-1.0 / slope)


def single_pole(offsets, start, final, delay, constant):
    """The output with no glitch: the start level up to the delay, then one pole towards the final level."""
    moving = np.clip(offsets - delay, 0.0, None)
    return np.where(offsets < delay, start, final + (start - final) * np.exp(-moving / constant))


def step_records(table, edges, played, settings):
    """[{edge, bit, rise, delay, units, start, final, offsets, p, n}] of every one-bit step, feedthrough removed.

    The clock's feedthrough into each output depends on the code, because an on switch passes more of its gate's
    edge than an off one. It is read at two idle edges, at codes 0 and 127, and taken from each step in proportion to
    the units on OUTP before the edge, the steering that the clock edge meets (the bits move about 0.45 ns later).
    A step that turns a bit on and the step that turns it off are then measured alike, which the toggle cost needs
    (see mirrored).
    """
    time, period = table["time"], settings["period_s"]
    offsets = np.arange(0.0, period - READ_BEFORE, GRID)
    before = np.arange(-LEVEL, 0.0, GRID)
    idles = {}
    for key, code in (("idle_low", 0), ("idle_high", 127)):
        edge = int(settings.get(key, -1))
        if not 1 <= edge < len(played) or played[edge] != code or played[edge - 1] != code:
            raise MeasureError(f"the steps' stimulus names no {key} edge that holds code {code}")
        idles[code] = edge

    def level(side, edge):
        return float(np.interp(edge + before, time, table[side]).mean())

    feedthrough = {(side, code): np.interp(edges[edge] + offsets, time, table[side]) - level(side, edges[edge])
                   for side in ("v(outp)", "v(outn)") for code, edge in idles.items()}
    steps = []
    for edge in range(1, len(played)):
        if played[edge] == played[edge - 1]:
            continue
        bit, rise = switched_bit(played[edge - 1], played[edge])
        steered = int(played[edge - 1])
        record = {"edge": edge, "bit": bit, "rise": rise, "offsets": offsets,
                  "delay": switch_delay(time, table[f"v(xdut.xcore.swp{bit})"], table[f"v(xdut.xcore.swn{bit})"],
                                        edges[edge], period),
                  "units": {"p": int(played[edge]), "n": 127 - int(played[edge])}}
        for key, side in (("p", "v(outp)"), ("n", "v(outn)")):
            clock = feedthrough[side, 0] + (feedthrough[side, 127] - feedthrough[side, 0]) * steered / 127
            values = np.interp(edges[edge] + offsets, time, table[side]) - clock
            record[key] = values
            record[f"start_{key}"] = level(side, edges[edge])
            record[f"final_{key}"] = float(values[offsets >= offsets[-1] - LEVEL].mean())
        steps.append(record)
    moved = sorted((record["bit"], record["rise"]) for record in steps)
    if moved != sorted((bit, rise) for bit in range(BITS) for rise in (True, False)):
        raise MeasureError("the steps do not switch every bit once each way")
    return steps


def time_constants(steps):
    """(tau with no unit, tau per unit, tau per unit squared, rms misfit) of the output's time constant.

    The constant grows faster than in proportion to the units conducting into the output, so a quadratic is fitted:
    with a straight line, the model lacked a third harmonic of the transistors' at -60.5 dBc (7-in-128 tone,
    typical), against -64.7 dBc with the quadratic (Paidac design failures).
    """
    units, constants = [], []
    for record in steps:
        if 2 ** record["bit"] < FIT_UNITS:
            continue
        for side in "pn":
            constants.append(settle_constant(record["offsets"], record[side], record[f"start_{side}"],
                                             record[f"final_{side}"], record["delay"]))
            units.append(record["units"][side])
    if len(set(units)) < 3:
        raise MeasureError("the fitted steps leave the outputs at fewer than three unit counts")
    law = np.polyfit(units, constants, 2)
    misfit = np.sqrt(np.mean((np.polyval(law, units) - constants) ** 2))
    if min(np.polyval(law, np.arange(128))) <= 0:
        raise MeasureError("the fitted time constant is not positive at every unit count")
    return float(law[2]), float(law[1]), float(law[0]), float(misfit)


def time_constant(law, units):
    empty, per_unit, per_unit2 = law
    return empty + per_unit * units + per_unit2 * units ** 2


def residue(record, law):
    """Differential output (V) of a step less its single-pole shape at the bit's delay and the outputs' constants."""
    shape = []
    for side in "pn":
        shape.append(single_pole(record["offsets"], record[f"start_{side}"], record[f"final_{side}"],
                                 record["delay"], time_constant(law, record["units"][side])))
    return (record["p"] - record["n"]) - (shape[0] - shape[1])


def glitch(record, law):
    """Differential area (V*s) of a step less its single-pole shape at the bit's delay and the outputs' constants."""
    return float(np.trapezoid(residue(record, law), record["offsets"]))


def mirrored(steps):
    """{bit: (on step, off step)}, where each bit's off step is its on step with OUTP and OUTN exchanged.

    The toggle cost is the part of a bit's switching charge that does not change sign with the direction; read as
    the sum of its two steps, it is the outputs' own asymmetry only when the off step meets the other bits steered
    as the on step's mirror image (bits 0 to k-1 on OUTP when bit k turns on, on OUTN when it turns off), so that a
    perfectly symmetric DAC gives two areas of opposite sign and no toggle cost.
    """
    pairs = {}
    for bit in range(BITS):
        on = [record for record in steps if record["bit"] == bit and record["rise"]]
        off = [record for record in steps if record["bit"] == bit and not record["rise"]]
        if len(on) != 1 or len(off) != 1:
            raise MeasureError(f"bit {bit} is not switched once each way")
        on, off = on[0], off[0]
        if on["units"]["p"] != off["units"]["n"] or on["units"]["n"] != off["units"]["p"]:
            raise MeasureError(f"bit {bit}: the step that turns it off ({off['units']['p']} units on OUTP after it) "
                               f"is not the mirror image of the one that turns it on ({on['units']['p']})")
        pairs[bit] = (on, off)
    return pairs


def switching_charge(steps, law):
    """(toggle cost of each bit, V*s a unit; direction-dependent charge, V*s a unit; largest per-bit departure, V*s).

    A bit of n = 2^k units that turns on (its units move to OUTP) leaves the area A_on, and one that turns off A_off,
    each against the single pole at its delay (glitch). Split into the two parts the model carries:

        toggle cost of bit k (whatever the direction):     T_k = (A_on + A_off) / (2 n)
        direction-dependent charge, one for every unit:    S   = sum_k (A_on - A_off) / 2  /  sum_k n

    so that a step's area is n (T_k + S) on and n (T_k - S) off. The direction-dependent part, the switch gates'
    feedthrough and the output's lag behind its single pole, is taken as the same for every unit, so that at a major
    carry the 64 units turning on and the 63 turning off cancel but for one unit, as the transistors' do; carried bit
    by bit, the differences of two large areas read in different code ranges summed to several pV*s at 63 to 64 that
    the transistors do not have (Paidac design failures). What each bit departs from n S is returned as the largest
    departure, which the model leaves out.
    """
    toggles, halves, units = {}, {}, {}
    for bit, (on, off) in mirrored(steps).items():
        rise, fall = glitch(on, law), glitch(off, law)
        units[bit] = 2 ** bit
        toggles[bit] = (rise + fall) / (2 * units[bit])
        halves[bit] = (rise - fall) / 2
    steer = sum(halves.values()) / sum(units.values())
    spread = max(abs(halves[bit] - units[bit] * steer) for bit in range(BITS))
    return toggles, float(steer), float(spread)


def toggle_response(offsets, delay, toggle_tau, tau):
    """The model's output, per V*s, to a toggle charge at `delay`: a drive decaying with toggle_tau through the
    output's pole tau, (exp(-t / toggle_tau) - exp(-t / tau)) / (toggle_tau - tau), of unit area."""
    t = np.clip(offsets - delay, 0.0, None)
    if abs(toggle_tau - tau) < 1e-6 * tau:
        return t / tau ** 2 * np.exp(-t / tau)
    return (np.exp(-t / toggle_tau) - np.exp(-t / tau)) / (toggle_tau - tau)


def toggle_constant(steps, law, toggles):
    """(constant in s, relative misfit) of the toggle charge's drive, fitted to the toggle part of the larger bits.

    The toggle charge comes more slowly than the output's pole: at typical on the drawn array half of it came 1.7 to
    2 ns after the clock edge, against about 0.8 ns for the direction-dependent part, and the step bench's glitch
    measure, which places its ideal step at the output's last mid-level crossing, reads that shape. The toggle part
    of a bit's two steps, (on + off) / 2, is fitted for the bits of at least FIT_UNITS units with the model's
    response (toggle_response, half the charge on each output at its own constant), over a grid of constants from
    TOGGLE_TAUS[0] to TOGGLE_TAUS[1]; a best fit at either end of the grid fails.
    """
    pairs = mirrored(steps)
    chosen = [bit for bit in range(BITS) if 2 ** bit >= FIT_UNITS]
    measured, shapes = [], []
    for bit in chosen:
        on, off = pairs[bit]
        measured.append((residue(on, law) + residue(off, law)) / 2)
        shapes.append(lambda constant, on=on, off=off, area=2 ** bit * toggles[bit]: area / 4 * sum(
            toggle_response(record["offsets"], record["delay"], constant, time_constant(law, record["units"][side]))
            for record in (on, off) for side in "pn"))
    total = sum(float(np.sum(values ** 2)) for values in measured)
    if total <= 0:
        raise MeasureError("the larger bits' steps hold no toggle charge to fit a constant to")

    def misfit(constant):
        return sum(float(np.sum((values - shape(constant)) ** 2)) for values, shape in zip(measured, shapes)) / total

    grid = np.geomspace(TOGGLE_TAUS[0], TOGGLE_TAUS[1], 121)
    costs = [misfit(constant) for constant in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"the toggle charge's shape fits no constant between {TOGGLE_TAUS[0] * 1e9:g} and "
                           f"{TOGGLE_TAUS[1] * 1e9:g} ns (best at {grid[best] * 1e9:.3g} ns)")
    fine = np.geomspace(grid[best - 1], grid[best + 1], 81)
    constant = min(fine, key=misfit)
    return float(constant), float(misfit(constant))


def step_parameters(steps):
    """The model's delays, switching charges and time constants, and figures: skew against bit 0 (s), the time-constant
    fit's misfit (s) and the largest per-bit departure from the direction-dependent charge a unit (V*s)."""
    empty, per_unit, per_unit2, misfit = time_constants(steps)
    law = (empty, per_unit, per_unit2)
    parameters = {"tau_empty_s": empty, "tau_per_unit_s": per_unit, "tau_per_unit2_s": per_unit2}
    delays = {}
    for record in steps:
        way = "rise" if record["rise"] else "fall"
        parameters[f"bit{record['bit']}_delay_{way}_s"] = record["delay"]
        delays[record["bit"], way] = record["delay"]
    toggles, steer, spread = switching_charge(steps, law)
    toggle_tau, toggle_misfit = toggle_constant(steps, law, toggles)
    parameters["steer_unit_vs"] = steer
    parameters["toggle_tau_s"] = toggle_tau
    for bit, toggle in toggles.items():
        parameters[f"bit{bit}_toggle_vs"] = toggle
    skew = max(abs(delays[bit, way] - delays[0, way]) for bit in range(1, BITS) for way in ("rise", "fall"))
    return parameters, skew, {"misfit": misfit, "spread": spread, "toggle_misfit": toggle_misfit}


# ---- Parameter file --------------------------------------------------------------------------------------------------

ORDER = (["load_ohm", "tau_empty_s", "tau_per_unit_s", "tau_per_unit2_s", "steer_unit_vs", "toggle_tau_s"]
         + [f"bit{bit}_{name}" for bit in range(BITS)
            for name in ("current_a", "conductance_s", "delay_rise_s", "delay_fall_s", "toggle_vs")])


def write_parameters(path, parameters, corner):
    missing = [name for name in ORDER if name not in parameters]
    if missing or len(parameters) != len(ORDER):
        raise MeasureError(f"the parameters lack {', '.join(missing) or 'nothing'} or hold others")
    lines = [f"# ==== paidac.params: the model's parameters at {corner} ====",
             f"# Generated by measure/model_bench.py from block simulations at the corner {corner}; do not edit."]
    lines += [f"{name:24s} {parameters[name]:.9e}" for name in ORDER]
    Path(path).write_text("\n".join(lines) + "\n")


# ---- The model -------------------------------------------------------------------------------------------------------

def play(folder, parameters_file, name, cases=None, points=32):
    """(codes, settings, record) of the model playing NAME.codes (tests/cases/ or `cases`) on the sfdr bench's grid."""
    folder, parameters_file = Path(folder).resolve(), Path(parameters_file).resolve()
    played, settings = codes(name, cases)
    for key in ("settling", "periods"):
        if key not in settings:
            raise MeasureError(f"{name}.codes names no {key}")
    settling, periods = int(settings["settling"]), int(settings["periods"])
    period_ps, first_ps = settings["period_s"] * 1e12, settings["first_edge_s"] * 1e12
    if abs(period_ps - round(period_ps)) > 1e-6 or abs(first_ps - round(first_ps)) > 1e-6:
        raise MeasureError(f"{name}: the clock is not on whole picoseconds")
    if not PLAY.is_file():
        raise MeasureError(f"{PLAY} does not exist: `make model` builds it")
    out = Path(folder) / f"model_{name}.txt"
    out.unlink(missing_ok=True)
    source = Path(cases or ROOT / "tests" / "cases").resolve() / f"{name}.codes"
    command = [str(PLAY), f"+paidac_params={parameters_file}", f"+codes={source}", f"+out={out}",
               f"+period_ps={round(period_ps)}", f"+first_edge_ps={round(first_ps)}", f"+start={settling}",
               f"+periods={periods}", f"+points={points}"]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"model_{name}.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0 or not out.is_file():
        raise MeasureError(f"the model failed on {name} (exit {run.returncode}); see model_{name}.log")
    try:
        table = np.loadtxt(out, ndmin=2)
    except ValueError:
        raise MeasureError(f"{out}: a line is not three numbers") from None
    if table.shape != (periods * points, 3) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{out}: {table.shape[0]} lines, not {periods * points} of time, outp and outn")
    period = settings["period_s"]
    grid = settings["first_edge_s"] + settling * period + np.arange(periods * points) * period / points
    if np.max(np.abs(table[:, 0] - grid)) > 1e-14:
        raise MeasureError(f"{out}: the samples are off the sfdr bench's grid")
    return played, settings, table[:, 1] - table[:, 2]


def model_sfdr(folder, parameters_file, cycles):
    played, settings, record = play(folder, parameters_file, TONES[cycles])
    if int(settings.get("cycles", 0)) != cycles:
        raise MeasureError(f"{TONES[cycles]} holds no tone of {cycles} cycles")
    found, _ = spectrum.sfdr(record, cycles, int(settings["periods"]) // 2)
    return found


def model_glitch(folder, parameters_file):
    """(impulse, net area) in V*s of the model at the step bench's 63-to-64 edge, by the step bench's own measure."""
    name, edge = GLITCH
    played, settings = codes(name)
    if [int(played[edge - 1]), int(played[edge])] != [63, 64]:
        raise MeasureError(f"{name}.codes does not step from 63 to 64 at edge {edge}")
    period = settings["period_s"]
    points = round(period / GLITCH_STEP)
    write_codes(folder, f"model_{name}", played, "the step bench's codes, for the model",
                f"measure/model_bench.py from tests/cases/{name}.codes", period, settings["first_edge_s"],
                settling=0, periods=len(played) - 1)
    _, _, record = play(folder, parameters_file, f"model_{name}", cases=folder, points=points)
    time = settings["first_edge_s"] + np.arange(len(record)) * period / points
    moment = settings["first_edge_s"] + edge * period
    inside = (time >= moment - 2e-9) & (time <= moment + period - READ_BEFORE)
    return settling.glitch_impulse(time[inside], record[inside], moment)


def finished_run(folder):
    """paidac.params of a model bench's run folder, once the bench has printed its figures there.

    A sign-off run of the model bench at a corner other than typical can miss a row held at typical (model_skew) and
    exit with a failure though the bench itself ran to its end; what the bench printed (command.log) tells the two
    apart: a run that stopped early printed no sfdr_db and sfdr31_db.
    """
    folder = Path(folder)
    parameters, log = folder / "paidac.params", folder / "command.log"
    if not parameters.is_file():
        raise MeasureError(f"{parameters} does not exist: the model bench has not run there")
    printed = set()
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                try:
                    float(words[2])
                except ValueError:
                    continue
                printed.add(words[0])
    if not {"sfdr_db", "sfdr31_db"} <= printed:
        raise MeasureError(f"{log}: the model bench printed no sfdr_db and sfdr31_db there: it did not finish")
    return parameters


# ---- Bench -----------------------------------------------------------------------------------------------------------

def main():
    folder = run_folder()
    header, netlist = signoff_cells()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # DC
    title, body = command_deck(DC_DECK, header, netlist, standard_cells=False)
    (folder / "model_dc.sp").write_text(f"{title}\n{body}")
    (folder / "model_dc.txt").unlink(missing_ok=True)
    run_ngspice(folder, "model_dc.sp")
    parameters, loads = dc_parameters(read_dc(folder / "model_dc.txt"))

    # steps
    title, body = command_deck(STEPS_DECK, header, netlist)
    (folder / "model_steps.sp").write_text(f"{title}\n{body}")
    run_ngspice(folder, "model_steps.sp")
    table = read_table(folder / "model_steps.txt", ["time", "v(outp)", "v(outn)", "v(clk)", *LINES])
    played, settings = codes(STEPS)
    edges = clock_edges(table["time"], table["v(clk)"], len(played), settings["period_s"], settings["first_edge_s"])
    found, skew, fits = step_parameters(step_records(table, edges, played, settings))
    parameters.update(found)

    # model
    parameters_file = folder / "paidac.params"
    write_parameters(parameters_file, parameters, corner)
    current = sum(parameters[f"bit{bit}_current_a"] for bit in range(BITS))
    conductance = sum(parameters[f"bit{bit}_conductance_s"] for bit in range(BITS))
    load = parameters["load_ohm"]
    impulse, net = model_glitch(folder, parameters_file)
    toggles = [parameters[f"bit{bit}_toggle_vs"] for bit in range(BITS)]
    report({"sfdr_db":         model_sfdr(folder, parameters_file, 7),
            "sfdr31_db":       model_sfdr(folder, parameters_file, 31),
            "skew_ps":         skew * 1e12,
            "fs_diff_mv":      2 * load * current / (1 + load * conductance) * 1e3,
            "load_ohm":        load,
            "load_spread_ohm": abs(loads[0] - loads[1]),
            "rout_kohm":       1e-3 / conductance,
            "tau_empty_ns":    parameters["tau_empty_s"] * 1e9,
            "tau_per_unit_fs": parameters["tau_per_unit_s"] * 1e15,
            "tau_full_ns":     time_constant((parameters["tau_empty_s"], parameters["tau_per_unit_s"],
                                              parameters["tau_per_unit2_s"]), 127) * 1e9,
            "tau_misfit_ps":   fits["misfit"] * 1e12,
            "delay_ns":        parameters["bit0_delay_rise_s"] * 1e9,
            "toggle_pvs":      max(toggles, key=abs) * 1e12,
            "toggle_sum_pvs":  sum(2 ** bit * toggle for bit, toggle in enumerate(toggles)) * 1e12,
            "steer_pvs":       parameters["steer_unit_vs"] * 1e12,
            "steer_spread_pvs": fits["spread"] * 1e12,
            "toggle_tau_ns":   parameters["toggle_tau_s"] * 1e9,
            "toggle_misfit":   fits["toggle_misfit"],
            "glitch_pvs":      impulse * 1e12,
            "glitch_net_pvs":  net * 1e12})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
