"""Coherent spectrum and SFDR of a DAC record.

The record covers exactly P clock periods, sampled uniformly (the transistor benches: P = 128, 32 points a
period, resampled from the transient by linear interpolation). A tone of k cycles in the record sits in bin k, and
the first Nyquist zone of the converter, DC to fs/2, is bins 0 to P/2. SFDR is the tone's power over that of the
largest other bin of the zone. The DC bin is not a spur (an offset is not a distortion product), so the bins
judged are 1 to P/2, the tone's bin excluded. No window: the record is coherent, so no power leaks between bins.
"""

import numpy as np

from measure.records import MeasureError, check_series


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


def spectrum(samples):
    """Power in each bin 0 .. N/2 of a real record (arbitrary scale)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise MeasureError(f"a record of {np.size(samples)} samples is too short for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not a finite number")
    return np.abs(np.fft.rfft(samples)) ** 2


def sfdr(samples, tone_bin, last_bin):
    """(SFDR in dB, bin of the largest spur) over bins 1 .. last_bin, the tone's bin excluded."""
    power = spectrum(samples)
    if not 1 <= tone_bin <= last_bin < len(power):
        raise MeasureError(f"the tone's bin {tone_bin} and the band's last bin {last_bin} don't fit a record of "
                           f"{len(samples)} samples ({len(power) - 1} bins above DC)")
    band = power[1:last_bin + 1].copy()
    tone = band[tone_bin - 1]
    band[tone_bin - 1] = 0.0
    spur = int(np.argmax(band)) + 1
    if tone <= 0 or band[spur - 1] <= 0:
        if tone <= 0:
            raise MeasureError(f"there is no tone in bin {tone_bin}")
        return float("inf"), spur
    return float(10 * np.log10(tone / band[spur - 1])), spur


def held(codes, points):
    """The ideal zero-order-hold waveform of a code sequence, `points` samples a code."""
    return np.repeat(np.asarray(codes, dtype=float), points)
