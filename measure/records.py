# ==== records.py: reading the tables that benches write ====

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A record that can't give a figure: missing, empty, garbled, too short or out of order."""


# ---- ngspice wrdata tables -------------------------------------------------------------------------------------------

def read_table(path, names):
    """{name: array} for the wanted columns of a wrdata table written with wr_vecnames and wr_singlescale.

    The first column is the scale (time) and never decreases; every value is a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the record does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: the record is empty")
    # wrdata ends every line with a newline, so a last line without one was cut off while it was written.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the last line is cut off (no newline at its end): {text.splitlines()[-1][-60:]}")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    header = [_plain(name) for name in lines[0]]
    wanted = [_plain(name) for name in names]
    if absent := [name for name, plain in zip(names, wanted) if plain not in header]:
        raise MeasureError(f"{path}: no column {', '.join(absent)} (columns: {', '.join(lines[0])})")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: the record has a header and no data")
    table = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
        try:
            table[number - 2] = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds something that is not a number: {' '.join(row)[:80]}") from None
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise MeasureError(f"{path}: line {row + 2}, column {lines[0][column]} is not a finite number")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        at = int(np.argmax(np.diff(time) < 0))
        raise MeasureError(f"{path}: the time goes back at line {at + 3} ({time[at]:.6g} s, then {time[at + 1]:.6g} s)")
    return {name: table[:, header.index(plain)] for name, plain in zip(names, wanted)}


def _plain(name):
    return name.strip().lower().replace('"', "")


# ---- Waveforms -------------------------------------------------------------------------------------------------------

def check_series(time, values, what="record"):
    """Time and values of one waveform: same length, at least two points, finite, time never decreasing."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"{what}: time and values differ in shape ({time.shape} and {values.shape})")
    if len(time) < 2:
        raise MeasureError(f"{what}: {len(time)} points are too few")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: the time goes back at {time[int(np.argmax(np.diff(time) < 0))]:.6g} s")
    return time, values


def crossings(time, values, level, rising=True):
    """The times, interpolated, at which the waveform crosses level upwards (or downwards)."""
    time, values = check_series(time, values)
    above = values > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    found = []
    for i in edges:
        span = values[i + 1] - values[i]
        found.append(time[i] + (level - values[i]) / span * (time[i + 1] - time[i]) if span else time[i])
    return np.array(found)


# ---- Figures ---------------------------------------------------------------------------------------------------------

def say(name, value, digits=6):
    """Print a figure the way the sign-off reads it: 'name = number'. A figure that is not finite is an error."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}, not a finite number")
    print(f"{name} = {value:.{digits}g}")


def report(figures, digits=6):
    """Print every figure of {name: value}, or none: all are checked before the first is printed."""
    if not figures:
        raise MeasureError("no figure to print")
    for name, value in figures.items():
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}, not a finite number")
    for name, value in figures.items():
        say(name, float(value), digits)
