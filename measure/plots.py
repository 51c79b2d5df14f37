# ==== plots.py: datasheet plots drawn from recorded runs ====
# matplotlib is imported by the drawing functions alone: the readers run, and are tested, without it. `all` draws the
# datasheet's plots of `make plots`; the two-tone plot, from the runs of `make twotone`, is drawn on its own.

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import bench, model_bench, post_sfdr, post_step, post_twotone, settling, spectrum  # noqa: E402
from measure.records import MeasureError  # noqa: E402

DOC        = ROOT / "doc"
SIZE       = (8.0, 4.5)   # inches, at DPI: 800 x 450 px
DPI        = 100
SFDR_ROW   = 45.0         # dB
AGREE_DB   = 0.01         # the spectrum's SFDR against the run's own figure
AGREE_REL  = 1e-4         # settling time and glitch against the run's own figures
FLOOR_DBC  = -140.0       # lowest level a spectrum plot shows
CLOCK_MHZ  = 80.0
RISE       = 3            # edge of the full-scale step 0 to 127
SWEEP      = ["corner", "source", "record_periods", "cycles", "frequency_mhz", "sfdr_db"]
SOURCES    = {"model": "model", "extracted": "transistors, extracted array"}
CORNERS    = ("typical", "slow_cold", "fast_cold")

SOURCE_DEFAULTS = {
    "spectrum":  ROOT / "build" / "plots" / "sfdr",
    "step":      ROOT / "build" / "plots" / "step",
    "linearity": ROOT / "build" / "linearity" / "linearity_codes.csv",
    "sweep":     ROOT / "build" / "sweep" / "sweep.csv",
    "twotone":   ROOT / "build" / "twotone",
}
# The model's parameters that the twotone plot plays the two tones with (`make twotone` writes them)
TWOTONE_MODEL = ROOT / "build" / "twotone_model" / "spec" / "model" / "typical" / "paidac.params"
PLOT_NAMES = {
    "spectrum":  "spectrum_7_128.png",
    "step":      "step_glitch.png",
    "linearity": "inl_dnl.png",
    "sweep":     "sfdr_frequency.png",
    "twotone":   "twotone.png",
}


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ---- Sign-off run folders --------------------------------------------------------------------------------------------

def printed_figures(text):
    """{name: value} of the 'name = number' lines that a post printed."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def array_view(cells):
    """'extracted array' or 'schematic': the array's netlist in a run's cells.spice, from the comment above it."""
    cells = Path(cells)
    if not cells.is_file():
        raise MeasureError(f"{cells}: the run's cells do not exist, so the view is unknown")
    found = re.findall(r"^\*\s*paidac_array\b(.*)$", cells.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise MeasureError(f"{cells}: {len(found)} paidac_array cells, not one")
    origin = found[0].strip(" ,")
    if not origin:
        return "schematic"
    if origin.startswith("extracted"):
        return "extracted array"
    raise MeasureError(f"{cells}: the array's netlist is neither its schematic nor extracted: {origin}")


def run_of(folder, name, corner):
    """{run, vdd, conditions, view, figures, rows, label} of bench `name` at `corner` in a signoff sim output folder."""
    folder = Path(folder)
    run = folder / "spec" / name / corner
    if not run.is_dir():
        raise MeasureError(f"{folder}: no run of the {name} bench at {corner} ({shown(run)} does not exist)")

    # corner, from the deck
    deck = run / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{run}: no deck run.sp")
    text = deck.read_text(errors="replace")
    found = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    try:
        vdd = float(found.group(1)) if found else math.nan
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"{deck}: no '.param vdd=' with a supply voltage")
    found = re.match(r"\*\s*run at\s+(.+)", text)
    conditions = found.group(1).strip() if found else f"{vdd:g} V"

    # figures, as the post printed them
    log = run / "post.log"
    if not log.is_file():
        raise MeasureError(f"{run}: no post.log: the bench's post did not run")
    figures = printed_figures(log.read_text(errors="replace"))

    # view, the array's netlist: the values table's netlist column says 'schematic' while any cell is one
    view = array_view(run / "cells.spice")

    # rows, from the values table
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise MeasureError(f"{table}: the values table does not exist")
    lines = [line.split(",") for line in table.read_text().splitlines() if line.strip()]
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise MeasureError(f"{table}: no row, where and value columns")
    column = {key: lines[0].index(key) for key in ("row", "where", "value")}
    ours = [line for line in lines[1:] if len(line) == len(lines[0]) and line[column["where"]] == corner]
    rows = {}
    for line in ours:
        try:
            rows[line[column["row"]]] = float(line[column["value"]])
        except ValueError:
            raise MeasureError(f"{table}: row {line[column['row']]} holds no number") from None
    return {"run": run, "vdd": vdd, "conditions": conditions, "view": view, "figures": figures, "rows": rows,
            "label": f"{view}, {name} bench, {corner} ({conditions}); run {shown(folder)}"}


def load_run(run, record, codes):
    """bench.load of a recorded run, with the sign-off's settings taken from the run's folder."""
    return bench.load_ended(run["run"], run["vdd"], record, codes)


def agree(name, found, printed, tolerance):
    """Refuse a figure that differs from the run's own by more than tolerance."""
    if printed is None:
        raise MeasureError(f"the run printed no {name} to compare with")
    if not abs(found - printed) <= tolerance:
        raise MeasureError(f"{name} from the record is {found:.6g}, the run printed {printed:.6g}: "
                           f"they differ by more than {tolerance:.3g}")


# ---- Spectrum of a tone ----------------------------------------------------------------------------------------------

def tone_spectrum(time, output, edges, played, settings):
    """{frequency_mhz, level_dbc, sfdr_db, spur_bin, tone_bin, tone_mhz, periods} over bins 0 .. P/2 of a tone's record.

    The SFDR is read off the levels themselves: the tone less the largest other bin from 1 to P/2.
    """
    settle, periods, cycles = post_sfdr.tone_settings(settings)
    period = settings["period_s"]
    if len(played) < settle + periods + 1:
        raise MeasureError(f"the stimulus's {len(played)} codes hold no {settle} settling, {periods} record "
                           "periods and the edge that ends them")

    # coherence
    spectrum.check_tone(played[settle:settle + periods], cycles, periods)
    spectrum.check_clock(edges[settle:settle + periods + 1], period, post_sfdr.POINTS)

    # levels
    record = spectrum.resample(time, output, edges[settle], period, periods, post_sfdr.POINTS)
    power = spectrum.spectrum(record)[:periods // 2 + 1]
    tone = int(cycles)
    if not power[tone] > 0:
        raise MeasureError(f"there is no tone in bin {tone}")
    level = 10 * np.log10(np.maximum(power, power[tone] * 1e-30) / power[tone])

    # largest spur
    band = level.copy()
    band[[0, tone]] = -np.inf
    spur = int(np.argmax(band))
    resolution = 1e-6 / (periods * period)
    return {"frequency_mhz": np.arange(len(level)) * resolution, "level_dbc": level, "sfdr_db": float(-band[spur]),
            "spur_bin": spur, "tone_bin": tone, "tone_mhz": tone * resolution, "periods": periods}


def sfdr_source(folder, corner="typical"):
    """(spectrum, run) of an sfdr bench's run, its SFDR checked against the run's own."""
    run = run_of(folder, "sfdr", corner)
    table, output, edges, played, settings = load_run(run, "sfdr.txt", "sfdr_tone7")
    found = tone_spectrum(table["time"], output, edges, played, settings)
    print(f"sfdr_db = {found['sfdr_db']:.4f} (spur bin {found['spur_bin']}); the run printed "
          f"{run['figures'].get('sfdr_db')}, values table {run['rows'].get('sfdr')}")
    agree("sfdr_db", found["sfdr_db"], run["figures"].get("sfdr_db"), AGREE_DB)
    if "sfdr" in run["rows"]:
        agree("the sfdr row", found["sfdr_db"], run["rows"]["sfdr"], AGREE_DB)
    return found, run


# ---- Two tones -------------------------------------------------------------------------------------------------------

def twotone_levels(record, codes, first, second, periods, period):
    """{frequency_mhz, level_dbc, figures, products, tones, periods} over bins 0 .. P/2 of a two-tone record, in dBc
    relative to one tone (the mean of the two tones' powers), with the two-tone post's figures."""
    figures = post_twotone.measure(record, codes, first, second, periods // 2)
    power = spectrum.spectrum(record)[:periods // 2 + 1]
    reference = power[[first, second]].mean()
    level = 10 * np.log10(np.maximum(power, reference * post_twotone.FLOOR) / reference)
    resolution = 1e-6 / (periods * period)
    return {"frequency_mhz": np.arange(len(level)) * resolution, "level_dbc": level, "figures": figures,
            "products": post_twotone.products(first, second, periods // 2), "tones": (first, second),
            "periods": periods}


def twotone_source(folder, model, corner="typical"):
    """(transistors' levels, model's levels, run) of the twotone bench's run and of the model playing the same codes;
    the transistors' IMD2, IMD3 and SFDR checked against the run's own."""
    run = run_of(folder, "twotone", corner)
    table, output, edges, played, settings = load_run(run, f"{post_twotone.NAME}.txt", post_twotone.NAME)
    record, codes, first, second, periods = post_twotone.record_of(table, output, edges, played, settings)
    found = twotone_levels(record, codes, first, second, periods, settings["period_s"])
    for name in ("imd2_dbc", "imd3_dbc", "sfdr_db"):
        agree(name, found["figures"][name], run["figures"].get(name), AGREE_DB)
    print(f"imd2_dbc = {found['figures']['imd2_dbc']:.4f}, imd3_dbc = {found['figures']['imd3_dbc']:.4f}, sfdr_db = "
          f"{found['figures']['sfdr_db']:.4f}; the run printed {run['figures'].get('imd2_dbc')}, "
          f"{run['figures'].get('imd3_dbc')} and {run['figures'].get('sfdr_db')}")
    with tempfile.TemporaryDirectory() as scratch:
        model_played, _, modelled = model_bench.play(scratch, model, post_twotone.NAME, points=post_twotone.POINTS)
    if list(model_played) != list(played):
        raise MeasureError("the transistors and the model did not play the same codes")
    modelled = twotone_levels(modelled, codes, first, second, periods, settings["period_s"])
    return found, modelled, run


# ---- Step and glitch -------------------------------------------------------------------------------------------------

def step_traces(time, output, edges, played, period):
    """{step: {...}, glitch: {...}} of a step record: times in ns from the edge, levels in mV.

    step: the full-scale step 0 to 127 over its hold, its final level, LSB and settling time;
    glitch: 63 to 64 less its final level over one period, and its impulse in pV*s.
    """
    glitch = post_step.GLITCH
    if len(played) <= glitch + 1 or [int(played[k]) for k in (RISE - 1, RISE, glitch - 1, glitch)] != [0, 127, 63, 64]:
        raise MeasureError(f"the step stimulus does not hold 0 to 127 at edge {RISE} and 63 to 64 at edge {glitch}")
    table = {"time": time}

    # full-scale step, over its hold
    inside = post_step.window(table, edges[RISE] - post_step.BEFORE, edges[post_step.STEPS[RISE]])
    t, v = time[inside], output[inside]
    settle, lsb, _ = settling.settle_time(t, v, edges[RISE], 127, least_step=post_step.LEAST)
    _, final = settling.levels(t, v, edges[RISE], 1e-9, 1e-9)
    step = {"ns": (t - edges[RISE]) * 1e9, "mv": v * 1e3, "final_mv": final * 1e3, "lsb_mv": lsb * 1e3,
            "settle_ns": settle * 1e9, "period_ns": period * 1e9}

    # 63 to 64, over one period
    inside = post_step.window(table, edges[glitch] - post_step.BEFORE, edges[glitch] + period)
    t, v = time[inside], output[inside]
    _, final = settling.levels(t, v, edges[glitch], 1e-9, 1e-9)
    impulse, net = settling.glitch_impulse(t, v, edges[glitch])
    carry = {"ns": (t - edges[glitch]) * 1e9, "mv": (v - final) * 1e3, "impulse_pvs": impulse * 1e12,
             "net_pvs": net * 1e12}
    return {"step": step, "glitch": carry}


def step_source(folder, corner="typical"):
    """(traces, run) of a step bench's run, its settling and glitch checked against the run's own."""
    run = run_of(folder, "step", corner)
    table, output, edges, played, settings = load_run(run, "step.txt", "step")
    traces = step_traces(table["time"], output, edges, played, settings["period_s"])
    printed = run["figures"]
    print(f"settle_ns_edge{RISE} = {traces['step']['settle_ns']:.4f}, "
          f"glitch_pvs = {traces['glitch']['impulse_pvs']:.4f}; "
          f"the run printed {printed.get(f'settle_ns_edge{RISE}')} and {printed.get('glitch_pvs')}")
    for name, found in ((f"settle_ns_edge{RISE}", traces["step"]["settle_ns"]),
                        ("glitch_pvs", traces["glitch"]["impulse_pvs"])):
        agree(name, found, printed.get(name), AGREE_REL * max(abs(found), 1.0))
    return traces, run


# ---- Linearity table -------------------------------------------------------------------------------------------------

LINEARITY = ["code", "inl_worst_sample_lsb", "dnl_worst_sample_lsb", "inl_min_lsb", "inl_max_lsb", "dnl_min_lsb",
             "dnl_max_lsb", "inl_mean_plus_3sigma_abs_lsb", "dnl_mean_plus_3sigma_abs_lsb"]
LINEARITY_SETTINGS = {"view", "bench", "corner", "samples", "first_seed", "last_seed", "worst_inl_seed",
                      "worst_dnl_seed"}


def read_linearity(path):
    """(settings, {column: array over codes 0..127}) of linearity_codes.csv; DNL columns are NaN at code 0."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the table does not exist (benches/blocks/linearity.py writes it)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#") or "written by" not in lines[0]:
        raise MeasureError(f"{path}: the first line is not a comment naming the table's generator")
    comments = [line[1:].split() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]

    # settings line
    settings = {}
    for words in comments:
        if words[:1] == ["view"]:
            if len(words) % 2:
                raise MeasureError(f"{path}: the settings line is not 'name value' pairs")
            settings = dict(zip(words[::2], words[1::2]))
    if not LINEARITY_SETTINGS <= settings.keys():
        raise MeasureError(f"{path}: no settings line naming {', '.join(sorted(LINEARITY_SETTINGS))}")
    settings["view"] = settings["view"].replace("_", " ")

    # columns
    if not body or body[0].split(",") != LINEARITY:
        raise MeasureError(f"{path}: the header is not {','.join(LINEARITY)}")
    rows = body[1:]
    if len(rows) != 128:
        raise MeasureError(f"{path}: {len(rows)} codes, not 128")
    table = np.full((128, len(LINEARITY)), np.nan)
    for number, row in enumerate(rows):
        fields = row.split(",")
        if len(fields) != len(LINEARITY):
            raise MeasureError(f"{path}: code line {number} has {len(fields)} fields, not {len(LINEARITY)}")
        for column, field in enumerate(fields):
            if field == "" and number == 0 and LINEARITY[column].startswith("dnl"):
                continue
            try:
                table[number, column] = float(field)
            except ValueError:
                raise MeasureError(f"{path}: code line {number}, {LINEARITY[column]} is not a number: "
                                   f"{field!r}") from None
            if not math.isfinite(table[number, column]):
                raise MeasureError(f"{path}: code line {number}, {LINEARITY[column]} is not finite")
    if not np.array_equal(table[:, 0], np.arange(128)):
        raise MeasureError(f"{path}: the codes are not 0 to 127 in order")
    return settings, {name: table[:, column] for column, name in enumerate(LINEARITY)}


# ---- Sweep table -----------------------------------------------------------------------------------------------------

def read_sweep(path):
    """(comment, [row dict]) of sweep.csv: a '#' line, the header, then one SFDR a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the sweep table does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: the first line is not a comment naming the table's generator")
    body = [line for line in lines if not line.startswith("#")]
    if not body or [word.strip() for word in body[0].split(",")] != SWEEP:
        raise MeasureError(f"{path}: the header is not {','.join(SWEEP)}")
    rows = []
    for number, line in enumerate(body[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(SWEEP):
            raise MeasureError(f"{path}: data line {number} has {len(fields)} fields, not {len(SWEEP)}")
        corner, source = fields[0], fields[1]
        if not re.fullmatch(r"\w+", corner):
            raise MeasureError(f"{path}: data line {number}: not a corner name: {corner!r}")
        if source not in SOURCES:
            raise MeasureError(f"{path}: data line {number}: source {source!r} is not one of {', '.join(SOURCES)}")
        try:
            periods, cycles = int(fields[2]), int(fields[3])
            frequency, sfdr = float(fields[4]), float(fields[5])
        except ValueError:
            raise MeasureError(f"{path}: data line {number} holds a field that is not a number: {line[:80]}") from None
        if not (math.isfinite(frequency) and math.isfinite(sfdr)) or periods < 8 or not 1 <= cycles < periods / 2:
            raise MeasureError(f"{path}: data line {number}: {cycles} cycles in {periods} periods, "
                               f"{frequency} MHz, {sfdr} dB is no tone below fs/2")
        if abs(frequency - cycles * CLOCK_MHZ / periods) > 1e-6 * CLOCK_MHZ:
            raise MeasureError(f"{path}: data line {number}: {frequency} MHz is not {cycles} cycles in {periods} "
                               f"periods at {CLOCK_MHZ:g} MS/s ({cycles * CLOCK_MHZ / periods:.6g} MHz)")
        rows.append({"corner": corner, "source": source, "record_periods": periods, "cycles": cycles,
                     "frequency_mhz": frequency, "sfdr_db": sfdr})
    if not rows:
        raise MeasureError(f"{path}: the sweep table holds no point")
    return lines[0].strip("#= "), rows


def sweep_series(rows):
    """{(corner, source, record periods): (frequencies in MHz, SFDR in dB)}, each in rising frequency."""
    series = {}
    for row in rows:
        series.setdefault((row["corner"], row["source"], row["record_periods"]), []).append(
            (row["frequency_mhz"], row["sfdr_db"]))
    found = {}
    for key, points in series.items():
        points.sort()
        frequencies = np.array([point[0] for point in points])
        if np.any(np.diff(frequencies) == 0):
            raise MeasureError(f"{key[0]}, {key[1]}, {key[2]} periods: a frequency appears twice")
        found[key] = (frequencies, np.array([point[1] for point in points]))
    return found


# ---- Drawing ---------------------------------------------------------------------------------------------------------

def figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def finish(fig, footnote, out):
    import matplotlib.pyplot as pyplot
    fig.text(0.01, 0.012, footnote, fontsize=7, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI, metadata={"Software": None})
    pyplot.close(fig)
    print(f"drawn: {shown(out)}")


def draw_spectrum(found, run, out):
    fig, axis = figure()
    shown_bins = slice(1, None)
    frequency, level = found["frequency_mhz"][shown_bins], found["level_dbc"][shown_bins]
    bottom = max(FLOOR_DBC, 10 * math.floor(level.min() / 10) - 10)
    axis.vlines(frequency, bottom, np.maximum(level, bottom), color="tab:blue", linewidth=1.2)
    axis.plot(frequency, np.maximum(level, bottom), "o", color="tab:blue", markersize=2.5)
    spur = -found["sfdr_db"]
    axis.axhline(spur, color="tab:red", linestyle="--", linewidth=0.8)
    axis.annotate(f"SFDR {found['sfdr_db']:.2f} dB, largest spur at "
                  f"{found['frequency_mhz'][found['spur_bin']]:.3f} MHz",
                  (found["frequency_mhz"][-1], spur), xytext=(0, 4), textcoords="offset points", ha="right",
                  fontsize=8, color="tab:red")
    axis.set_xlim(0, found["frequency_mhz"][-1] + found["frequency_mhz"][1] / 2)
    axis.set_ylim(bottom, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"Output spectrum, {found['tone_mhz']:.3f} MHz tone ({found['tone_bin']} cycles in "
                   f"{found['periods']} periods), {CLOCK_MHZ:g} MS/s", fontsize=10)
    axis.grid(True, linewidth=0.3)
    finish(fig, f"{run['label']}; bins 1 to {found['periods'] // 2}, {post_sfdr.POINTS} points a period", out)


def draw_twotone(found, modelled, run, model, out):
    fig, axis = figure()
    frequency, level = found["frequency_mhz"][1:], found["level_dbc"][1:]
    bottom = max(FLOOR_DBC, 10 * math.floor(level.min() / 10) - 10)
    axis.vlines(frequency, bottom, np.maximum(level, bottom), color="tab:blue", linewidth=1.2)
    axis.plot(frequency, np.maximum(level, bottom), "o", color="tab:blue", markersize=2.5,
              label="transistors, every bin")

    # the products, the model's beside the transistors'
    step = found["frequency_mhz"][1]
    names = {"imd2": ("f2 - f1", "f1 + f2"), "imd3": ("2 f1 - f2", "2 f2 - f1")}
    colors = {"imd2": "tab:green", "imd3": "tab:red"}
    for order, pair in found["products"].items():
        for bin_, name in zip(pair, names[order]):
            transistor, model_level = found["level_dbc"][bin_], modelled["level_dbc"][bin_]
            axis.plot(found["frequency_mhz"][bin_], transistor, "o", color=colors[order], markersize=5)
            axis.plot(found["frequency_mhz"][bin_] + 0.3 * step, max(model_level, bottom), "D",
                      markerfacecolor="none", color="tab:orange", markersize=5)
            axis.annotate(f"{order.upper()} {name}\n{transistor:.1f} dBc", (found["frequency_mhz"][bin_], transistor),
                          xytext=(0, -24), textcoords="offset points", ha="center", fontsize=7, color=colors[order],
                          bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85, "pad": 1})
    axis.plot([], [], "D", markerfacecolor="none", color="tab:orange", markersize=5,
              label="model, at the products")
    figures, ideal = found["figures"], modelled["figures"]
    summary = (f"transistors: IMD2 {figures['imd2_dbc']:.1f} dBc, IMD3 {figures['imd3_dbc']:.1f} dBc, "
               f"SFDR {figures['sfdr_db']:.1f} dB\n"
               f"model: IMD2 {ideal['imd2_dbc']:.1f} dBc, IMD3 {ideal['imd3_dbc']:.1f} dBc, "
               f"SFDR {ideal['sfdr_db']:.1f} dB\n"
               f"codes: IMD3 {figures['imd3_codes_dbc']:.1f} dBc, SFDR {figures['sfdr_codes_db']:.1f} dB")
    axis.text(0.99, 0.80, summary, transform=axis.transAxes, ha="right", va="top", fontsize=7,
              bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    axis.set_xlim(0, found["frequency_mhz"][-1] + step / 2)
    axis.set_ylim(bottom, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc, relative to one tone)")
    first, second = found["tones"]
    axis.set_title(f"Two-tone spectrum, {found['frequency_mhz'][first]:.3f} and {found['frequency_mhz'][second]:.3f} "
                   f"MHz ({first} and {second} cycles in {found['periods']} periods), {CLOCK_MHZ:g} MS/s",
                   fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    # the model bench's parameters lie in its run folder's spec/model/CORNER/
    model = Path(model).resolve()
    finish(fig, f"{run['label']}; model at {model.parent.name}, run {shown(model.parents[3])}; "
                f"{post_twotone.POINTS} points a period", out)


def draw_step(traces, run, out):
    fig, (left, right) = figure(1, 2)
    step, carry = traces["step"], traces["glitch"]
    period_ns = step["period_ns"]

    # full-scale step
    keep = step["ns"] <= period_ns
    band = 0.5 * step["lsb_mv"]
    left.plot(step["ns"][keep], step["mv"][keep], color="tab:blue", linewidth=1)
    left.axhspan(step["final_mv"] - band, step["final_mv"] + band, color="tab:green", alpha=0.3, linewidth=0)
    left.axvline(step["settle_ns"], color="tab:red", linestyle="--", linewidth=0.8)
    left.set_title(f"Full-scale step, code 0 to 127: settled in {step['settle_ns']:.2f} ns", fontsize=9)
    left.set_xlabel("time from the clock edge (ns)")
    left.set_ylabel("differential output (mV)")
    left.grid(True, linewidth=0.3)
    zoom = left.inset_axes((0.45, 0.12, 0.5, 0.4))
    zoom.plot(step["ns"][keep], step["mv"][keep], color="tab:blue", linewidth=1)
    zoom.axhspan(step["final_mv"] - band, step["final_mv"] + band, color="tab:green", alpha=0.3, linewidth=0)
    zoom.axvline(step["settle_ns"], color="tab:red", linestyle="--", linewidth=0.8)
    zoom.set_xlim(0, period_ns)
    zoom.set_ylim(step["final_mv"] - 4 * band, step["final_mv"] + 4 * band)
    zoom.tick_params(labelsize=6)
    zoom.set_title("+-0.5 LSB band", fontsize=7)

    # major carry
    keep = carry["ns"] <= period_ns
    right.plot(carry["ns"][keep], carry["mv"][keep], color="tab:blue", linewidth=1)
    right.axhspan(-band, band, color="tab:green", alpha=0.3, linewidth=0)
    right.set_title(f"Code 63 to 64: glitch impulse {carry['impulse_pvs']:.3f} pV*s", fontsize=9)
    right.set_xlabel("time from the clock edge (ns)")
    right.set_ylabel("output less its final value (mV)")
    right.grid(True, linewidth=0.3)
    finish(fig, f"{run['label']}; band +-0.5 LSB ({step['lsb_mv']:.3f} mV an LSB)", out)


def draw_linearity(settings, table, path, out):
    fig, (upper, lower) = figure(2, 1, sharex=True)
    code = table["code"]
    for axis, name, seed in ((upper, "inl", settings["worst_inl_seed"]), (lower, "dnl", settings["worst_dnl_seed"])):
        axis.fill_between(code, table[f"{name}_min_lsb"], table[f"{name}_max_lsb"], step="mid", color="tab:blue",
                          alpha=0.25, linewidth=0, label=f"min to max, {settings['samples']} samples")
        axis.step(code, table[f"{name}_worst_sample_lsb"], where="mid", color="tab:red", linewidth=0.9,
                  label=f"worst sample (seed {seed})")
        axis.axhline(0, color="0.5", linewidth=0.5)
        reach = np.nanmax(np.abs([table[f"{name}_min_lsb"], table[f"{name}_max_lsb"]]))
        axis.set_ylim(-1.1 * reach, 1.7 * reach)
        axis.set_ylabel(f"{name.upper()} (LSB)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right", ncol=2)
    upper.set_title(f"INL and DNL against code, endpoint fit, {settings['samples']} mismatch samples", fontsize=10)
    lower.set_xlabel("code")
    lower.set_xlim(0, 127)
    finish(fig, f"{settings['view']}, {settings['bench']} bench, {settings['corner']}, seeds {settings['first_seed']} "
                f"to {settings['last_seed']}; table {shown(path)}", out)


def draw_sweep(comment, rows, path, out):
    fig, axis = figure()
    series = sweep_series(rows)
    corners = sorted({corner for corner, _, _ in series},
                     key=lambda corner: (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner))
    for (corner, source, periods), (frequency, sfdr) in sorted(series.items(), key=lambda item: (
            corners.index(item[0][0]), item[0][1] != "model", item[0][2])):
        color = f"C{corners.index(corner)}"
        if source == "model":
            style = "-" if periods == 128 else "--"
            axis.plot(frequency, sfdr, style, color=color, linewidth=1, label=f"{corner}, model, {periods} periods")
        else:
            axis.plot(frequency, sfdr, "o", color=color, markersize=5, markerfacecolor="none",
                      label=f"{corner}, transistors, {periods} periods")
    axis.axhline(SFDR_ROW, color="0.3", linestyle=":", linewidth=1)
    axis.annotate("SFDR row", (CLOCK_MHZ / 2, SFDR_ROW), xytext=(-2, 3), textcoords="offset points", ha="right",
                  fontsize=8, color="0.3")
    values = [row["sfdr_db"] for row in rows]
    axis.set_ylim(min(SFDR_ROW - 9, min(values) - 2), max(values) + 2)
    axis.set_xlim(0, CLOCK_MHZ / 2)
    axis.set_xlabel("tone frequency (MHz)")
    axis.set_ylabel("SFDR, DC to fs/2 (dB)")
    axis.set_title(f"SFDR against tone frequency, {CLOCK_MHZ:g} MS/s", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=3, loc="lower left")
    views = " and ".join(SOURCES[source] for source in SOURCES if any(row["source"] == source for row in rows))
    finish(fig, f"{views}; {comment}; table {shown(path)}", out)


# ---- Plots from their sources ----------------------------------------------------------------------------------------

def plot_spectrum(source, out, corner):
    draw_spectrum(*sfdr_source(source, corner), out)


def plot_step(source, out, corner):
    draw_step(*step_source(source, corner), out)


def plot_linearity(source, out, corner=None):
    draw_linearity(*read_linearity(source), source, out)


def plot_sweep(source, out, corner=None):
    draw_sweep(*read_sweep(source), source, out)


def plot_twotone(source, out, corner, model=TWOTONE_MODEL):
    draw_twotone(*twotone_source(source, model, corner), model, out)


PLOTS = {"spectrum": plot_spectrum, "step": plot_step, "linearity": plot_linearity, "sweep": plot_sweep}


def source_exists(kind, source, corner):
    if kind == "spectrum":
        return (Path(source) / "spec" / "sfdr" / corner).is_dir()
    if kind == "step":
        return (Path(source) / "spec" / "step" / corner).is_dir()
    return Path(source).is_file()


def draw_all(sources, doc, corner):
    """Draw every plot whose source exists; fail, naming them, if any source is missing or refused."""
    missing, refused = [], []
    for kind, source in sources.items():
        if not source_exists(kind, source, corner):
            missing.append(f"{kind} ({shown(source)})")
            continue
        try:
            PLOTS[kind](source, Path(doc) / PLOT_NAMES[kind], corner)
        except MeasureError as error:
            refused.append(f"{kind}: {error}")
    problems = ([f"missing source: {', '.join(missing)}"] if missing else []) + refused
    if problems:
        raise SystemExit("plots: " + "; ".join(problems))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots drawn from recorded runs")
    commands = parser.add_subparsers(dest="plot", required=True)
    for kind, about in (("spectrum", "output spectrum of an sfdr bench's run (signoff sim --out)"),
                        ("step", "full-scale step and 63-to-64 glitch of a step bench's run (signoff sim --out)"),
                        ("linearity", "INL and DNL against code from linearity_codes.csv"),
                        ("sweep", "SFDR against tone frequency from sweep.csv"),
                        ("twotone", "two-tone spectrum of long.toml's twotone run (signoff sim --out), the model's "
                                    "products beside it")):
        command = commands.add_parser(kind, help=about)
        command.add_argument("--source", type=Path, default=SOURCE_DEFAULTS[kind])
        command.add_argument("--out", type=Path, default=DOC / PLOT_NAMES[kind])
        command.add_argument("--corner", default="typical")
    commands.choices["twotone"].add_argument("--model", type=Path, default=TWOTONE_MODEL,
                                             help="the model bench's paidac.params")
    every = commands.add_parser("all", help="every plot whose source exists; fails naming any missing source")
    for kind in PLOTS:
        every.add_argument(f"--{kind}", type=Path, default=SOURCE_DEFAULTS[kind])
    every.add_argument("--doc", type=Path, default=DOC)
    every.add_argument("--corner", default="typical")
    args = parser.parse_args(arguments)

    try:
        if args.plot == "all":
            draw_all({kind: getattr(args, kind) for kind in PLOTS}, args.doc, args.corner)
        elif args.plot == "twotone":
            plot_twotone(args.source, args.out, args.corner, args.model)
        else:
            PLOTS[args.plot](args.source, args.out, args.corner)
    except MeasureError as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    main()
