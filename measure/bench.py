# ==== bench.py: run folder, played codes and clock edges ====

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.records import MeasureError, crossings, read_table

ROOT = Path(__file__).resolve().parents[1]
READ_BEFORE_EDGE = 0.1e-9   # a code is read this long before the next rising edge: the end of its period
EDGE_TOLERANCE   = 0.5e-9   # a CLK edge this far from its place in the stimulus is refused


# ---- The sign-off's settings -----------------------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasureError("SIGNOFF_DIR names no folder: a post runs after its deck, inside the sign-off")
    return Path(folder)


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number: a post runs after its deck, inside the sign-off") from None


# ---- Command benches -------------------------------------------------------------------------------------------------

def signoff_cells():
    """(model header, cells) that the sign-off hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set: a command bench runs inside the sign-off") from None


def command_deck(deck, header, netlist, standard_cells=True):
    """(title line, rest) of a bench's deck with its includes made absolute, the header and the cells put in."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: the deck does not exist")
    text = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(deck.parent / match[1]).resolve()}",
                  deck.read_text())
    title, body = text.split("\n", 1)
    includes = [f".include {header}", f".include {netlist}"]
    if standard_cells:
        includes.append(".include " + str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")))
    return title, "\n".join(includes) + "\n" + body


def run_ngspice(folder, deck):
    """Run a deck in batch in `folder`; its log goes beside it. Any error, abort or non-zero exit fails."""
    name = Path(deck).stem
    run = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if run.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|simulation\(s\) aborted", output):
        raise MeasureError(f"ngspice failed on {Path(deck).name} (exit {run.returncode}); see {name}.log")


# ---- Stimuli ---------------------------------------------------------------------------------------------------------

def codes(name, folder=None):
    """(codes, settings) of tests/cases/NAME.codes: one code a clock period; settings from its 'period_s ...' line.

    settings holds period_s, first_edge_s and codes, and whatever else the generator wrote for the post.
    """
    path = Path(folder or ROOT / "tests" / "cases") / f"{name}.codes"
    if not path.is_file():
        raise MeasureError(f"{path}: the code sequence does not exist (make stimuli writes it)")
    settings, values = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            pairs = words[1:]
            if pairs and pairs[0] == "period_s":
                if len(pairs) % 2 or settings:
                    raise MeasureError(f"{path}: line {number} is not one set of 'name value' pairs")
                try:
                    settings = {pairs[i]: float(pairs[i + 1]) for i in range(0, len(pairs), 2)}
                except ValueError:
                    raise MeasureError(f"{path}: line {number} holds a setting that is not a number") from None
            continue
        try:
            values.append(int(words[0]))
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a code: {line[:40]}") from None
    if not {"period_s", "first_edge_s", "codes"} <= settings.keys():
        raise MeasureError(f"{path}: no line '# period_s P first_edge_s T codes N'")
    if len(values) != int(settings["codes"]):
        raise MeasureError(f"{path}: its header and its {len(values)} codes disagree")
    if values and (min(values) < 0 or max(values) > 127):
        raise MeasureError(f"{path}: a code outside 0 to 127")
    return np.array(values), settings


def write_codes(folder, name, played, title, generator, period, first, **settings):
    """NAME.codes in the format that codes() reads: banner, generator, the settings line, one code a line."""
    head = f"# period_s {period} first_edge_s {first} codes {len(played)}"
    head += "".join(f" {key} {value}" for key, value in settings.items())
    lines = [f"# ==== {name}.codes: {title} ====", f"# Generated by {generator}; do not edit.", head]
    (Path(folder) / f"{name}.codes").write_text("\n".join(lines + [str(int(code)) for code in played]) + "\n")


def clock_edges(time, clock, count, period, first):
    """The rising CLK edges (50 % of vdd), checked against the stimulus: `count` of them, one a period."""
    edges = crossings(time, clock, vdd() / 2, rising=True)
    if len(edges) != count:
        raise MeasureError(f"the CLK pin rose {len(edges)} times; the stimulus has {count} clocks")
    expected = first + np.arange(count) * period
    if np.max(np.abs(edges - expected)) > EDGE_TOLERANCE:
        raise MeasureError(f"a CLK edge lies {np.max(np.abs(edges - expected)) * 1e9:.3g} ns from its place in the stimulus")
    return edges


# ---- Records of the whole DAC ----------------------------------------------------------------------------------------

def load_ended(folder, supply, record, name, extra=()):
    """load() of a run that has ended, read outside the sign-off: its folder and supply stand in for the settings that
    the sign-off gives a post, for this call only."""
    keys = ("SIGNOFF_DIR", "SIGNOFF_VDD")
    saved = {key: os.environ.get(key) for key in keys}
    os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"] = str(folder), repr(float(supply))
    try:
        return load(record, name, extra)
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def load(record, name, extra=()):
    """(table, differential output, clock edges, codes, settings) of a deck that wrote v(outp), v(outn), v(clk)."""
    table = read_table(run_folder() / record, ["time", "v(outp)", "v(outn)", "v(clk)", *extra])
    played, settings = codes(name)
    edges = clock_edges(table["time"], table["v(clk)"], len(played), settings["period_s"], settings["first_edge_s"])
    return table, table["v(outp)"] - table["v(outn)"], edges, played, settings


def cpu_figures(time, period, folder=None):
    """{cpu_s, cpu_s_per_period} of a run: ngspice's analysis time, as the deck wrote it into cpu.txt (`rusage time`),
    in all and for each clock period of the simulated time."""
    path = Path(folder or run_folder()) / "cpu.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: the deck wrote no analysis time")
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise MeasureError(f"{path}: no single line 'Total analysis time (seconds) = T'")
    try:
        seconds = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: the analysis time is not a number: {found[0][:40]}") from None
    periods = float(time[-1]) / period
    if not seconds > 0 or not periods > 0:
        raise MeasureError(f"{path}: {seconds:g} s of analysis over {periods:g} periods is no run")
    return {"cpu_s": seconds, "cpu_s_per_period": seconds / periods}


def read_codes(time, output, edges, period):
    """The output at the end of each clock period: code k, taken at edge k, is read just before edge k + 1."""
    instants = edges + period - READ_BEFORE_EDGE
    if instants[-1] > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.4g} ns, before the last code is read at {instants[-1] * 1e9:.4g} ns")
    return np.interp(instants, time, output), instants
