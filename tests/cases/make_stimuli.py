#!/usr/bin/env python3
# ==== make_stimuli.py: code sequences and PWL stimuli of the benches ====
# The tones: codes = clip(round(63.5 + A sin(2 pi k n / 128 + phi)), 0, 127). A (63.5 to 64.5) and phi (over one
# code's worth of phase, which with k odd reaches every phase) are searched on a fixed grid; the pair with the highest
# ideal SFDR wins, where both ends of the range are reached. That ideal SFDR, the codes held 32 points a period
# through measure/spectrum.py exactly as the sfdr post treats the transistors' output, is printed: the ceiling that
# quantisation alone sets.
# The two tones: codes = clip(round(63.5 + A (sin(2 pi k1 n / 128 + p1) + sin(2 pi k2 n / 128 + p2))), 0, 127), each
# tone about half full scale. A shift of the record by m codes moves p1 by 2 pi k1 m / 128, which with k1 odd reaches
# every multiple of 2 pi / 128, so p1 is searched over one code's worth of phase and p2 over a whole cycle; A (31.25
# to 31.75, where the codes cannot clip) with them. The triple with the lowest ideal IMD (the larger of IMD2 and
# IMD3), the codes held 32 points a period through measure/post_twotone.py exactly as the two-tone post treats the
# transistors' output, wins, and its ideal figures are printed.
#
# Clocking, every bench: CLK starts low and rises at FIRST + k PERIOD; code k is put on D<6:0> at the falling edge
# before rising edge k (the first code from time 0), so it is taken at rising edge k. Levels are 0 and {vdd}.

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure import post_twotone, spectrum  # noqa: E402

HERE = Path(__file__).resolve().parent

PERIOD        = 12.5e-9    # 80 MS/s
FIRST         = 10e-9      # first rising edge
EDGE          = 50e-12     # a PWL edge, 0 to 100 %
BITS          = 7
POINTS        = 32         # resampling points a period, as in the sfdr post
TONE_PERIODS  = 128
TWO_TONES     = (9, 11)    # cycles in 128 periods: 5.625 and 6.875 MHz at 80 MS/s; IMD3 at 4.375 and 8.125 MHz
# Periods before a tone's record, from the operating point. At skewed_cold (sfdr bench, extracted array) 16 and 4
# settling periods gave the same SFDR (49.06 dB), analog spur level (-49.46 dBc) and power (1.105 mW), and toggle costs
# within 0.02 pV*s a unit (bit 0: -0.54 and -0.56; bit 6: -0.177 both).
SETTLING      = 4
# After a 0.2 us ramp of VDD and IREF, VBP came within 1 mV of its final level at 1.17 us (typical) and 1.14 us
# (slow_cold) on the whole DAC, and then moved 0.75 mV more, which read as 0.21 LSB of code error at typical when
# the codes were scored from 1.21 us. From edge 120 (1.51 us) on, VBP is within 0.3 mV.
SCORED_EDGE   = 120
# From the operating point (every corner but slow_cold, where the start-up is shown), the bias starts settled: a few
# clocks of the sequence's last codes set the latches before it is scored.
LEAD_IN       = 4


# ---- Code sequences --------------------------------------------------------------------------------------------------

def tone(cycles, periods=TONE_PERIODS):
    """(codes, amplitude, phase, ideal SFDR in dB) of the best full-scale tone of `cycles` cycles in `periods` codes."""
    n = np.arange(periods)
    best = None
    for amplitude in np.linspace(63.5, 64.5, 101):
        for phase in np.linspace(0, 2 * np.pi / periods, 256, endpoint=False):
            codes = np.clip(np.round(63.5 + amplitude * np.sin(2 * np.pi * cycles * n / periods + phase)), 0, 127)
            if codes.min() != 0 or codes.max() != 127:
                continue
            ideal, _ = spectrum.sfdr(spectrum.held(codes, POINTS), cycles, periods // 2)
            if best is None or ideal > best[3] + 1e-9:
                best = (codes.astype(int), float(amplitude), float(phase), ideal)
    return best


def two_tones(first, second, periods=TONE_PERIODS):
    """(codes, amplitude, phase 1, phase 2, ideal figures) of the two half-scale tones with the lowest ideal IMD."""
    n = np.arange(periods)
    best = None
    for amplitude in np.linspace(31.25, 31.75, 11):
        for phase1 in np.linspace(0, 2 * np.pi / periods, 8, endpoint=False):
            for phase2 in np.linspace(0, 2 * np.pi, 256, endpoint=False):
                codes = np.clip(np.round(63.5 + amplitude * (np.sin(2 * np.pi * first * n / periods + phase1)
                                                             + np.sin(2 * np.pi * second * n / periods + phase2))),
                                0, 127)
                ideal = post_twotone.intermodulation(spectrum.held(codes, POINTS), first, second, periods // 2)
                worst = max(ideal["imd2_dbc"], ideal["imd3_dbc"])
                if best is None or worst < best[0] - 1e-9:
                    best = (worst, codes.astype(int), float(amplitude), float(phase1), float(phase2), ideal)
    return best[1:]


def function_sequence():
    """24 codes that take every bit both ways, with both ends of the range and the major carries."""
    return [0, 127, 1, 126, 2, 125, 4, 123, 8, 119, 16, 111, 32, 95, 63, 64, 85, 42, 127, 0, 96, 31, 112, 15]


def step_sequence():
    """0 to 127 and back (settling both ways), then 63 to 64 (the glitch): each code held three periods."""
    return [0] * 3 + [127] * 3 + [0] * 3 + [63] * 3 + [64] * 3 + [64]


def model_sequence():
    """One bit a clock edge: bits 0 to 6 switched on in turn and off again in turn, with an idle edge at 0 and 127."""
    filling = [(1 << (bit + 1)) - 1 for bit in range(BITS)]
    emptying = [127 - ((1 << (bit + 1)) - 1) for bit in range(BITS)]
    return [0, 0] + filling + [127] + emptying


# ---- PWL sources -----------------------------------------------------------------------------------------------------

def pwl(name, node, points):
    """A PWL voltage source, four points a line."""
    pairs = [f"{time * 1e9:.4f}n {level}" for time, level in points]
    lines = [f"{name} {node} 0 PWL("]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def level(bit):
    return "{vdd}" if bit else "0"


def stimulus(codes):
    """PWL sources clk_src and d0_src .. d6_src for a code sequence, code k taken at rising edge k."""
    clock = [(0.0, "0")]
    for k in range(len(codes)):
        rise = FIRST + k * PERIOD
        clock += [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"),
                  (rise + PERIOD / 2 - EDGE / 2, "{vdd}"), (rise + PERIOD / 2 + EDGE / 2, "0")]
    sources = [pwl("VCLKSRC", "clk_src", clock)]
    for bit in range(BITS):
        states = [(int(code) >> bit) & 1 for code in codes]
        points = [(0.0, level(states[0]))]
        for k in range(1, len(codes)):
            if states[k] != states[k - 1]:
                change = FIRST + k * PERIOD - PERIOD / 2
                points += [(change - EDGE / 2, level(states[k - 1])), (change + EDGE / 2, level(states[k]))]
        sources.append(pwl(f"VD{bit}SRC", f"d{bit}_src", points))
    return sources


# ---- Files -----------------------------------------------------------------------------------------------------------

def banner(mark, name, about):
    return [f"{mark} ==== {name}: {about} ===="]


def write_case(name, codes, title, about, **settings):
    """NAME.spice (the PWL sources) and NAME.codes (one code a period, with the clocking and the post's settings)."""
    codes = [int(code) for code in codes]
    end = FIRST + len(codes) * PERIOD
    head = [f"* Generated by tests/cases/make_stimuli.py; do not edit. {about}",
            f"* {len(codes)} codes, rising CLK edges at {FIRST * 1e9:g} ns + k x {PERIOD * 1e9:g} ns, the last period "
            f"ending at {end * 1e9:g} ns."]
    (HERE / f"{name}.spice").write_text("\n".join(banner("*", f"{name}.spice", title) + head + stimulus(codes)) + "\n")
    pairs = " ".join(f"{key} {value}" for key, value in settings.items())
    (HERE / f"{name}.codes").write_text("\n".join(banner("#", f"{name}.codes", title)) + "\n"
                                        f"# Generated by tests/cases/make_stimuli.py; do not edit. {about}\n"
                                        f"# period_s {PERIOD} first_edge_s {FIRST} codes {len(codes)}"
                                        + (f" {pairs}" if pairs else "") + "\n"
                                        + "\n".join(map(str, codes)) + "\n")


def main():
    global HERE
    parser = argparse.ArgumentParser(description="Writes the code sequences and PWL stimuli of Paidac's benches.")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the files (default: tests/cases)")
    HERE = parser.parse_args().out
    HERE.mkdir(parents=True, exist_ok=True)

    # tones
    for cycles in (7, 31):
        codes, amplitude, phase, ideal = tone(cycles)
        print(f"tone {cycles} in 128: A = {amplitude:.3f} codes, phi = {phase:.6f} rad, "
              f"ideal SFDR of the codes = {ideal:.2f} dB")
        about = (f"Full-scale {cycles}-in-128 tone, A = {amplitude:.3f}, phi = {phase:.6f} rad; ideal SFDR of the "
                 f"codes {ideal:.2f} dB (measure/spectrum.py, held 32 points a code).")
        (HERE / f"tone_{cycles}_128.codes").write_text(
            "\n".join(banner("#", f"tone_{cycles}_128.codes", f"{cycles}-in-128 tone, 128 codes")) + "\n"
            f"# Generated by tests/cases/make_stimuli.py; do not edit. {about}\n" + "\n".join(map(str, codes)) + "\n")
        # the tone's last SETTLING codes to settle, the 128 codes, one more period to read
        played = np.r_[codes[-SETTLING:], codes, codes[:1]]
        write_case(f"sfdr_tone{cycles}", played, f"{cycles}-in-128 tone for an sfdr bench",
                   about + f" {SETTLING} settling periods, {TONE_PERIODS} scored, 1 spare.",
                   settling=SETTLING, periods=TONE_PERIODS, cycles=cycles)

    # two tones
    first, second = TWO_TONES
    codes, amplitude, phase1, phase2, ideal = two_tones(first, second)
    print(f"two tones {first} and {second} in 128: A = {amplitude:.3f} codes, p1 = {phase1:.6f} rad, "
          f"p2 = {phase2:.6f} rad, ideal IMD2 = {ideal['imd2_dbc']:.2f} dBc, IMD3 = {ideal['imd3_dbc']:.2f} dBc, "
          f"SFDR = {ideal['sfdr_db']:.2f} dB of the codes")
    about = (f"Two tones, {first} and {second} in 128, A = {amplitude:.3f} each, p1 = {phase1:.6f} rad, p2 = "
             f"{phase2:.6f} rad; ideal IMD3 of the codes {ideal['imd3_dbc']:.2f} dBc (bin {ideal['imd3_bin']}), "
             f"SFDR {ideal['sfdr_db']:.2f} dB (measure/post_twotone.py, held 32 points a code); code n + 64 is 127 "
             f"less code n, so the codes hold no even-order product and their IMD2 reads at the floor, "
             f"{ideal['imd2_dbc']:.0f} dBc. {SETTLING} settling periods, {TONE_PERIODS} scored, 1 spare.")
    played = np.r_[codes[-SETTLING:], codes, codes[:1]]
    write_case("twotone", played, f"two tones, {first} and {second} in 128, for the two-tone bench", about,
               settling=SETTLING, periods=TONE_PERIODS, tone1=first, tone2=second)

    # static sweep
    write_case("static_ramp", [0] * 4 + list(range(128)) + [127], "static sweep of codes 0 to 127",
               "Static sweep: 4 clocks of code 0 set the latches, then codes 0 to 127, one a period, and 1 spare.")

    # function sequence, from power-up
    sequence = function_sequence()
    assert all(any((a >> bit & 1) != (b >> bit & 1) for a, b in zip(sequence, sequence[1:])) for bit in range(BITS))
    played = [sequence[(k - SCORED_EDGE) % len(sequence)] for k in range(SCORED_EDGE + len(sequence))]
    write_case("function_seq", played, "24-code sequence from power-up",
               f"The 24-code sequence that toggles every bit, from power-up; scored from edge {SCORED_EDGE} "
               f"({(FIRST + SCORED_EDGE * PERIOD) * 1e9:g} ns), once through.",
               scored_edge=SCORED_EDGE, scored=len(sequence))

    # function sequence, from the operating point
    played = [sequence[(k - LEAD_IN) % len(sequence)] for k in range(LEAD_IN + len(sequence))]
    write_case("function_op", played, "24-code sequence from the operating point",
               f"The 24-code sequence that toggles every bit, from the operating point: its last {LEAD_IN} codes set "
               f"the latches; scored from edge {LEAD_IN} ({(FIRST + LEAD_IN * PERIOD) * 1e9:g} ns), once through.",
               scored_edge=LEAD_IN, scored=len(sequence))

    # steps
    write_case("step", step_sequence(), "steps and the 63-to-64 glitch",
               "Steps: 0 to 127, 127 to 0, 0 to 63, 63 to 64; each code held 3 periods.")

    # one bit a step, for the model's parameters
    write_case("model_steps", model_sequence(), "one bit a step, for the model",
               "Edges 1 (at code 0) and 9 (at code 127) change no bit: the references for clock feedthrough. Edges 2 "
               "to 8 switch bits 0 to 6 on, edges 10 to 16 switch them off, one a period.", idle_low=1, idle_high=9)


if __name__ == "__main__":
    main()
