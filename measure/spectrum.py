# ==== spectrum.py: coherent spectrum, SFDR and analog spur level ====
# A record covers exactly P clock periods at M points a period (the transistor benches: P = 128, M = 32). A tone of k
# cycles in the record sits in bin k; DC to fs/2 is bins 0 to P/2. No window: the record is coherent, so no power
# leaks between bins. The spectrum is one-sided, in squared amplitude: a sine of amplitude A in bin k reads A^2, with
# its mirror image folded in; DC and, in a record of even length N, bin N/2 have no mirror image and are not doubled.

import numpy as np

from measure.records import MeasureError, check_series

COHERENT_POWER = 0.9995   # least share of the codes' AC power in the tone's bin: a whole number of cycles
CLOCK_SLIP     = 0.1      # largest distance of a CLK edge from the nominal grid, in record samples


# ---- Records ---------------------------------------------------------------------------------------------------------

def resample(time, values, start, period, periods, points):
    """The waveform at `points` uniform instants a period over `periods` periods from `start` (linear interpolation)."""
    time, values = check_series(time, values, "waveform")
    if periods < 2 or points < 1:
        raise MeasureError(f"{periods} periods of {points} points are no record")
    grid = start + np.arange(periods * points) * (period / points)
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise MeasureError(f"the waveform covers {time[0]:.6g} to {time[-1]:.6g} s, and the record needs "
                           f"{grid[0]:.6g} to {grid[-1]:.6g} s")
    return np.interp(grid, time, values)


def held(codes, points):
    """The ideal zero-order-hold waveform of a code sequence, `points` samples a code."""
    return np.repeat(np.asarray(codes, dtype=float), points)


# ---- Coherence -------------------------------------------------------------------------------------------------------

def check_tone(codes, cycles, periods):
    """Refuse codes that are not `periods` codes of a tone of a whole number `cycles` of cycles."""
    codes = np.asarray(codes, dtype=float)
    if float(cycles) != int(cycles) or not 1 <= int(cycles) < periods / 2:
        raise MeasureError(f"a tone of {cycles} cycles in {periods} periods is not a whole number of cycles below fs/2")
    if codes.shape != (periods,):
        raise MeasureError(f"the tone's record holds {codes.size} codes, not {periods}")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the tone's record holds a code that is not a number")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    share = power[int(cycles)] / power.sum() if power.sum() > 0 else 0.0
    if share < COHERENT_POWER:
        raise MeasureError(f"bin {int(cycles)} holds {share * 100:.2f} % of the codes' power: they are not a tone of a "
                           f"whole number of cycles in the record")


def check_clock(edges, period, points):
    """Refuse CLK edges (those of the record and the one that ends it) off the nominal grid by CLOCK_SLIP samples."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError("too few clock edges to check the record's clock")
    slip = np.abs(edges - (edges[0] + np.arange(len(edges)) * period))
    if slip.max() > CLOCK_SLIP * period / points:
        worst = int(np.argmax(slip))
        raise MeasureError(f"CLK edge {worst} of the record lies {slip[worst] * 1e12:.1f} ps off the nominal "
                           f"{period * 1e9:g} ns grid, over {CLOCK_SLIP:g} of a sample: the record is not coherent")


# ---- SFDR ------------------------------------------------------------------------------------------------------------

def spectrum(samples):
    """Squared amplitude in each bin 0 .. N/2 of a real record, one-sided.

    A sine of amplitude A in a bin between DC and N/2 reads A^2 (its mirror image in bin N - k folded in). DC and,
    for N even, bin N/2 have no mirror image: a constant c reads c^2 and (-1)^n times B reads B^2, where doubling
    them as the other bins would overstate them by 6 dB.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise MeasureError(f"a record of {np.size(samples)} samples is too short for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not a finite number")
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    amplitude[0] /= 2
    if len(samples) % 2 == 0:
        amplitude[-1] /= 2
    return amplitude ** 2


def sfdr(samples, tone_bin, last_bin):
    """(SFDR in dB, bin of the largest spur) over bins 1 .. last_bin, the tone's bin excluded.

    The DC bin is not a spur: an offset is not a distortion product.
    """
    power = spectrum(samples)
    if not 1 <= tone_bin <= last_bin < len(power):
        raise MeasureError(f"the tone's bin {tone_bin} and the band's last bin {last_bin} don't fit a record of "
                           f"{len(samples)} samples ({len(power) - 1} bins above DC)")
    band = power[1:last_bin + 1].copy()
    tone = band[tone_bin - 1]
    band[tone_bin - 1] = 0.0
    spur = int(np.argmax(band)) + 1
    if tone <= 0:
        raise MeasureError(f"there is no tone in bin {tone_bin}")
    if band[spur - 1] <= 0:
        return float("inf"), spur
    return float(10 * np.log10(tone / band[spur - 1])), spur


# ---- Analog spur level -----------------------------------------------------------------------------------------------
# The output less the ideal held codes passed through a fitted gain, offset, delay and single pole; its largest bin,
# DC to last_bin with the tone's bin left out, relative to the output's tone (Paidac architecture, Budgets, SFDR).

def filtered(codes, points, delay, pole):
    """Periodic steady state of the held codes, delayed by `delay` and through a pole of `pole`, in clock periods.

    Code k holds from k + delay on; the pole's output starts segment k at start[k] and runs towards code k.
    """
    codes = np.asarray(codes, dtype=float)
    periods = len(codes)
    instants = np.arange(periods * points) / points - delay
    segment = np.floor(instants).astype(int)
    into = instants - segment
    segment %= periods
    if pole <= 0:
        return codes[segment]
    decay = np.exp(-1.0 / pole)
    start = np.empty(periods)
    level = codes[-1]
    # Twice round the record: the first pass forgets the starting guess by decay ** periods.
    for _ in range(2):
        for k in range(periods):
            start[k] = level
            level = codes[k] + (level - codes[k]) * decay
    return codes[segment] + (start[segment] - codes[segment]) * np.exp(-into / pole)


def _fit_linear(record, shape):
    """(gain, offset, squared residual) of the least-squares fit record ~ gain * shape + offset."""
    basis = np.column_stack([shape, np.ones_like(shape)])
    solution, _, rank, _ = np.linalg.lstsq(basis, record, rcond=None)
    if rank < 2:
        return 0.0, float(record.mean()), float(np.sum((record - record.mean()) ** 2))
    residual = record - basis @ solution
    return float(solution[0]), float(solution[1]), float(residual @ residual)


def fit(record, codes, points, delays=(0.0, 1.0, 65), poles=(0.0, 0.4, 41), rounds=8):
    """(gain, offset, delay, pole) of the least-squares model of the record; delay and pole in clock periods.

    A grid over delay and pole (from, to, count), then `rounds` of grids three times finer around the best point.
    """
    record = np.asarray(record, dtype=float)

    def cost(delay, pole):
        return _fit_linear(record, filtered(codes, points, delay, pole))[2]

    delay_grid, pole_grid = np.linspace(*delays[:2], int(delays[2])), np.linspace(*poles[:2], int(poles[2]))
    costs = np.array([[cost(d, p) for p in pole_grid] for d in delay_grid])
    i, j = np.unravel_index(np.argmin(costs), costs.shape)
    delay, pole = delay_grid[i], pole_grid[j]
    step_delay, step_pole = delay_grid[1] - delay_grid[0], pole_grid[1] - pole_grid[0]
    for _ in range(rounds):
        candidates = [(cost(d, p), d, p)
                      for d in delay + step_delay * np.linspace(-1, 1, 7)
                      for p in np.clip(pole + step_pole * np.linspace(-1, 1, 7), 0, None)]
        _, delay, pole = min(candidates)
        step_delay, step_pole = step_delay / 3, step_pole / 3
    gain, offset, _ = _fit_linear(record, filtered(codes, points, delay, pole))
    return gain, offset, float(delay), float(pole)


def largest_spur(residual, tone_power, tone_bin, last_bin):
    """(level in dBc, bin) of the largest bin 0 .. last_bin of the residual, the tone's bin left out."""
    power = spectrum(residual)
    if not 1 <= tone_bin <= last_bin < len(power):
        raise MeasureError(f"the tone's bin {tone_bin} and the band's last bin {last_bin} don't fit a record of "
                           f"{len(residual)} samples")
    if not tone_power > 0:
        raise MeasureError(f"there is no tone in bin {tone_bin}")
    band = power[:last_bin + 1].copy()
    band[tone_bin] = 0.0
    spur = int(np.argmax(band))
    # A residual that is exactly zero reads at the floor of double precision, not at minus infinity.
    return float(10 * np.log10(max(band[spur], tone_power * 1e-30) / tone_power)), spur


def analog_spur(record, codes, points, tone_bin, last_bin):
    """(level in dBc, bin, (gain, offset, delay, pole)) of the record less the fitted model of its codes."""
    record = np.asarray(record, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8 or not np.all(np.isfinite(codes)):
        raise MeasureError(f"{codes.size} codes are too few, or not all numbers, for the analog spur level")
    if record.shape != (len(codes) * points,):
        raise MeasureError(f"the record holds {record.size} samples, not {len(codes)} codes x {points} points")
    tone = spectrum(record)[tone_bin]
    parameters = fit(record, codes, points)
    level, spur = largest_spur(residue(record, codes, points, parameters), tone, tone_bin, last_bin)
    return level, spur, parameters


def residue(record, codes, points, parameters):
    """The record less the held codes through the fitted (gain, offset, delay, pole)."""
    gain, offset, delay, pole = parameters
    return np.asarray(record, dtype=float) - (gain * filtered(codes, points, delay, pole) + offset)


# ---- Toggle cost -----------------------------------------------------------------------------------------------------
# The direction-independent part of a unit's switching charge, bit by bit (Paidac architecture, Switch drive on drawn
# geometry): the residue of the analog spur fit is integrated over each clock period, from its edge to the next, and
# these areas are fitted by least squares to the units that each bit toggles at that edge (2^k for bit k when its
# code bit changes, either way) plus a constant. A mirror-image pair makes equal and opposite areas on the two ways
# of a bit, which the fit to toggled units does not see; its coefficient of bit k is what does not cancel.

BITS = 7


def toggled_units(codes, bits=BITS):
    """(edges, bits) array: units that bit k toggles at each edge of a periodic record, 2^k or 0.

    The code before the record's first is its last: the record is one period of a periodic stimulus.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise MeasureError("the toggle cost needs whole codes")
    codes = codes.astype(int)
    changed = (codes ^ np.roll(codes, 1))[:, None] >> np.arange(bits) & 1
    return changed * (1 << np.arange(bits))


def toggle_cost(residual, codes, points, period, bits=BITS):
    """(cost of a unit of each bit in V*s, constant area a period in V*s) of a residue over whole clock periods."""
    residual, codes = np.asarray(residual, dtype=float), np.asarray(codes)
    if residual.shape != (len(codes) * points,) or not np.all(np.isfinite(residual)):
        raise MeasureError(f"the residue holds {residual.size} samples, not {len(codes)} codes x {points} points")
    areas = residual.reshape(len(codes), points).sum(axis=1) * (period / points)
    units = toggled_units(codes, bits)
    if silent := [bit for bit in range(bits) if not units[:, bit].any()]:
        raise MeasureError(f"bit {', '.join(map(str, silent))} never toggles in the record: its toggle cost has no fit")
    basis = np.column_stack([units, np.ones(len(codes))])
    solution, _, rank, _ = np.linalg.lstsq(basis, areas, rcond=None)
    if rank < bits + 1:
        raise MeasureError("the bits' toggles in the record are not independent (with a constant): the toggle cost has "
                           "no unique fit")
    return solution[:bits], float(solution[bits])
