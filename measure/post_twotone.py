# ==== post_twotone.py: two-tone intermodulation of the whole DAC ====
# Two coherent tones of about half full scale each, k1 and k2 cycles in the record (the twotone case: 9 and 11 in
# 128, 5.625 and 6.875 MHz at 80 MS/s). The record is the differential output at 32 points a period over exactly the
# record's periods, as the sfdr post takes it; its spectrum is measure/spectrum.py's, so a tone of amplitude a reads
# a^2 in its bin. Every level is relative to one tone: the mean of the two tones' powers.
#   imd2_dbc  the larger of the second-order products, f2 - f1 and f1 + f2
#   imd3_dbc  the larger of the third-order products, 2 f1 - f2 and 2 f2 - f1
#   sfdr_db   one tone against the largest other bin from 1 to P/2, both tones left out
# Beside them, the same figures of the ideal held codes: the ceiling that quantisation alone sets.

import sys

import numpy as np

from measure import spectrum
from measure.bench import cpu_figures, load
from measure.records import MeasureError, report

POINTS = 32          # resampling points a clock period, as in the sfdr post
NAME   = "twotone"   # the case (tests/cases/twotone.codes) and the deck's record (twotone.txt)
FLOOR  = 1e-30       # -300 dBc: a bin that holds exactly nothing reads here
LEVELS = 0.25        # least share of the pair's power in each tone: no more than 4.8 dB apart


# ---- Settings --------------------------------------------------------------------------------------------------------

def twotone_settings(settings):
    """(settling periods, record periods, k1, k2) that the stimulus's generator wrote beside its codes."""
    if not {"settling", "periods", "tone1", "tone2"} <= settings.keys():
        raise MeasureError("the two-tone codes name no settling, periods, tone1 and tone2")
    values = [settings[key] for key in ("settling", "periods", "tone1", "tone2")]
    if any(value != int(value) for value in values):
        raise MeasureError(f"settling {values[0]:g}, periods {values[1]:g}, tone1 {values[2]:g} and tone2 "
                           f"{values[3]:g} are not whole counts")
    settling, periods, first, second = (int(value) for value in values)
    if settling < 1 or periods < 8:
        raise MeasureError(f"{settling} settling periods and {periods} record periods are no two-tone run")
    products(first, second, periods // 2)
    return settling, periods, first, second


def products(first, second, last_bin):
    """{'imd2': (f2 - f1, f1 + f2), 'imd3': (2 f1 - f2, 2 f2 - f1)} in bins, each inside 1 .. last_bin, none a tone."""
    if not 1 <= first < second <= last_bin:
        raise MeasureError(f"tones in bins {first} and {second} are not two tones in rising order in 1 .. {last_bin}")
    found = {"imd2": (second - first, first + second), "imd3": (2 * first - second, 2 * second - first)}
    bins = [product for pair in found.values() for product in pair]
    if not all(1 <= product <= last_bin for product in bins):
        raise MeasureError(f"tones in bins {first} and {second} put an intermodulation product outside bins 1 .. "
                           f"{last_bin}: {', '.join(map(str, bins))}")
    if len(set(bins) | {first, second}) != len(bins) + 2:
        raise MeasureError(f"tones in bins {first} and {second} put two products, or a product and a tone, in one bin")
    return found


# ---- Coherence -------------------------------------------------------------------------------------------------------

def check_twotone(codes, first, second, periods):
    """Refuse codes that are not `periods` codes of two tones of whole numbers of cycles, first and second."""
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (periods,):
        raise MeasureError(f"the two tones' record holds {codes.size} codes, not {periods}")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the two tones' record holds a code that is not a number")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    total = power.sum()
    share = (power[first] + power[second]) / total if total > 0 else 0.0
    if share < spectrum.COHERENT_POWER:
        raise MeasureError(f"bins {first} and {second} hold {share * 100:.2f} % of the codes' power: they are not two "
                           "tones of whole numbers of cycles in the record")
    # two tones, not one: each holds at least a quarter of the pair's power (no more than 4.8 dB apart)
    if min(power[first], power[second]) < LEVELS * (power[first] + power[second]):
        raise MeasureError(f"bins {first} and {second} hold {power[first] / total * 100:.1f} % and "
                           f"{power[second] / total * 100:.1f} % of the codes' power: not two tones of about one level")


# ---- Intermodulation -------------------------------------------------------------------------------------------------

def intermodulation(record, first, second, last_bin):
    """{imd2_dbc, imd2_bin, imd3_dbc, imd3_bin, sfdr_db, spur_bin, tone1, tone2} of a coherent two-tone record.

    tone1 and tone2 are the tones' amplitudes in the record's unit. A bin that holds exactly nothing reads at the
    floor of double precision (FLOOR, relative to one tone), as measure/spectrum.py's largest spur does, not at minus
    infinity: the ideal codes, half-wave antisymmetric, hold no even-order product at all.
    """
    power = spectrum.spectrum(record)
    if last_bin >= len(power):
        raise MeasureError(f"the band's last bin {last_bin} does not fit a record of {len(record)} samples")
    found = products(first, second, last_bin)
    tones = power[[first, second]]
    if not tones.sum() > 0 or tones.min() < LEVELS * tones.sum():
        raise MeasureError(f"there is no tone in bin {first if tones[0] < tones[1] else second}: the tones read "
                           f"{tones[0]:.4g} and {tones[1]:.4g}, over 4.8 dB apart")
    reference = float(tones.mean())
    figures = {"tone1": float(np.sqrt(tones[0])), "tone2": float(np.sqrt(tones[1]))}
    for order, pair in found.items():
        product = max(pair, key=lambda bin_: power[bin_])
        figures[f"{order}_dbc"] = float(10 * np.log10(max(power[product], reference * FLOOR) / reference))
        figures[f"{order}_bin"] = product
    band = power[:last_bin + 1].copy()
    band[[0, first, second]] = 0.0   # DC is an offset, not a distortion product
    spur = int(np.argmax(band))
    figures["sfdr_db"] = float(10 * np.log10(reference / max(band[spur], reference * FLOOR)))
    figures["spur_bin"] = spur
    return figures


def measure(record, codes, first, second, last_bin, scale=1e3):
    """{figure: value} of a two-tone record on the sfdr grid and of its ideal held codes, as the post prints them.

    `scale` turns the record's unit into the printed tone levels' (V to mV).
    """
    found = intermodulation(record, first, second, last_bin)
    ideal = intermodulation(spectrum.held(codes, POINTS), first, second, last_bin)
    return {"imd2_dbc":       found["imd2_dbc"],
            "imd2_bin":       float(found["imd2_bin"]),
            "imd3_dbc":       found["imd3_dbc"],
            "imd3_bin":       float(found["imd3_bin"]),
            "tone1_mv":       found["tone1"] * scale,
            "tone2_mv":       found["tone2"] * scale,
            "sfdr_db":        found["sfdr_db"],
            "spur_bin":       float(found["spur_bin"]),
            "imd2_codes_dbc": ideal["imd2_dbc"],
            "imd3_codes_dbc": ideal["imd3_dbc"],
            "sfdr_codes_db":  ideal["sfdr_db"]}


# ---- Record of the bench ---------------------------------------------------------------------------------------------

def record_of(table, output, edges, played, settings):
    """(record, scored codes, k1, k2, periods) of a two-tone bench, its coherence and clock checked."""
    settling, periods, first, second = twotone_settings(settings)
    period = settings["period_s"]
    if len(played) < settling + periods + 1:
        raise MeasureError(f"the stimulus's {len(played)} codes hold no {settling} settling, {periods} record "
                           "periods and the edge that ends them")
    codes = played[settling:settling + periods]
    check_twotone(codes, first, second, periods)
    spectrum.check_clock(edges[settling:settling + periods + 1], period, POINTS)
    record = spectrum.resample(table["time"], output, edges[settling], period, periods, POINTS)
    return record, codes, first, second, periods


def main(arguments):
    if arguments:
        raise MeasureError(f"usage: python3 -m measure.post_twotone; not {' '.join(arguments)}")
    table, output, edges, played, settings = load(f"{NAME}.txt", NAME)
    record, codes, first, second, periods = record_of(table, output, edges, played, settings)
    figures = measure(record, codes, first, second, periods // 2)
    report({**figures, **cpu_figures(table["time"], settings["period_s"])})


if __name__ == "__main__":
    main(sys.argv[1:])
