# Paidac

Paidac is a 7-bit, 80 MS/s, binary-weighted current-steering DAC on IHP SG13G2 for the transmit baseband of a
low-power radio: 1.08 to 1.32 V, -40 to 85 C, 127 PMOS units of 4 uA (508 uA full scale) steered into two on-chip
rppd loads of 390 ohm, 0 to 200 mV on each output and 400 mV differential peak to peak into 1 pF each. Its main
figure is an SFDR of at least 45 dB. A stacked cascode mirror runs out of headroom at 1.08 V, so the current cells'
cascodes are biased by a low-voltage cascode mirror: added devices place the cascode gate one saturation voltage
(plus about 60 mV) above the current source's, and leave the rest of the supply to the switch.

This is the first cut: every block at transistor level, schematics only (no layout yet), every bench of the plan
running, judged at the five locked corners and on eight mismatch samples.

```
 IREF --> paidac_bias --VBP, VBC--> paidac_array: 127 units, bit k = 2^k separate unit instances
 16 uA    low-voltage cascode         unit: VDD -> CS 4/2 um (VBP) -> cascode 4/0.5 um (VBC) -> tail -+- switch -> IOP
 sunk by  mirror, cap_cmim decaps                                                                   +- switch -> ION
 the bench                                        ^ SWP<k>, SWN<k>
 CLK ------> paidac_latch x 7: clock buffer, master-slave latch, load-matched buffers,
 D<6:0> ---> cross-coupled NOR driver (make before break), NU + NW unit drivers a bit   IOP = OUTP -+-> paidac_load:
                                                                                        ION = OUTN -+   2 x rppd 390 ohm
```

| block | where | what it is |
|---|---|---|
| `paidac_bias` | `xschem/paidac_bias.sch` | input diode = replica of 4 whole units (CS + cascode); VBC from a triode device in series with a diode-connected cascode copy, fed by an NMOS mirror of one unit's current; 2.4 pF on VBP, 19.6 pF on VBC (cap_cmim) |
| `paidac_unit`, `paidac_array` | `xschem/paidac_unit.sch`, `xschem/paidac_array.sch` | CS W/L 4/2 um, cascode 4/0.5 um, switches 4/0.3 um (ng = 2), bodies at VDD; 127 separate instances grouped by bit |
| `paidac_latch` | `xschem/paidac_latch.sch` | per bit: clock buffer, master-slave latch, buffers whose load is matched across bits by dummies, cross-coupled NOR output; parameters NU (units driven) and NW (fixed line load in units) |
| `paidac_load` | `xschem/paidac_load.sch` | two rppd resistors, w = 4 um, l = 5.75 um |
| core, top | `spice/paidac_core.spice`, `spice/paidac.spice` | hand-written SPICE: blocks, estimated wire loads (kit cparasitic, 0.1 fF/um on lengths of the planned floorplan) |

## Results

All figures are from the **schematic** (transistor-level netlists of the xschem cells, junction areas from the kit's
device wrapper, estimated wire loads; no layout is extracted yet). They come from the CI run of commit a8b933c on a
clean clone with an empty HOME (`.ci/run`, 2026-12-24: `signoff run signoff/paidac.toml`, its
`build/signoff/paidac/spec/values.csv` and the benches' post logs), which ended SIGNOFF OPEN in 18 min 33 s and gave
the same figures as the CI run of commit 499576f before it; the rout figure at typical comes from
`make sim BENCH=rout CORNER=typical` of the same day.

| figure | row | limit | worst (where) | all corners / samples | status |
|---|---|---|---|---|---|
| differential full scale, mV | function_typical | 380 to 420 at typical | 397.8 (typical) | 358.2 fast_cold to 438.9 slow_hot (rppd +-10 %) | met |
| largest code error from power-up, LSB | function | <= 0.5 | 0.018 (slow_cold) | 0.003 to 0.018 | met |
| \|DNL\|, LSB | dnl | <= 0.5, 8 mismatch samples | 0.161 (sample 1) | 0.050 to 0.161 | met |
| \|INL\|, LSB | inl | <= 0.5, 8 mismatch samples | 0.091 (sample 1) | 0.038 to 0.091 | met |
| SFDR, 7-in-128 tone, dB | sfdr, sfdr_typical | >= 45 | 57.05 (fast_cold) | 57.05 to 57.11; the codes' own ceiling is 57.12 | met |
| output resistance, kOhm | rout | >= 60 at slow_cold | 18 655 (slow_cold) | 35 639 at typical | met |
| smallest Vds - Vdsat of CS, cascode, switch, mV | sat_margin (project, R8) | >= 0 at slow_cold | 59.0 (slow_cold, the CS) | cascode 124.7, switch 278.6 at slow_cold | met |
| settling of a full-scale step to +-0.5 LSB, ns | settling | <= 8 | 4.35 (slow_hot) | 3.35 fast_cold to 4.35 | met |
| supply power, mW | power | <= 2 at typical | 0.806 (typical) | | met |
| glitch impulse 63 -> 64, pV*s | glitch (stretch) | <= 2 | 1.72 (slow_hot) | 1.21 to 1.72 | met |
| model SFDR, model SFDR at 31/128, gap | sfdr_model, sfdr31_model, goal | | not built (third issue) | | pending |

Figures that decide the second issue (corners and mismatch), from the same runs:

| figure | budget (architecture) | measured | status |
|---|---|---|---|
| tail voltage (on-switch Vsg at 4 uA), slow_cold | <= 0.60 V | 0.592 V (rout bench, whole core, IOP at 0.20 V); 0.542 V at typical | met, 8 mV to spare |
| switch-gate crossing, every bit, every transition | <= 0.1 V | 0.014 V slow_cold, 0.026 typical, 0.041 fast_cold, 0.031 skewed_cold, 0.020 slow_hot (step bench) | met |
| tail rise during a transition | <= 60 mV at slow_cold | 26.0 mV slow_cold; 25.4 to 27.8 mV at all corners (step bench) | met |
| tail dip during a transition | <= 60 mV (the same excursion budget) | 171.5 mV slow_cold; 161.7 to 222.4 mV at all corners (step bench) | missed: pending `tail_excursion` |
| skew of bit 6 against bits 0 to 5 | <= 5 ps typical, <= 8 ps any corner | 1.76 ps typical; 0.71 to 6.00 ps (slow_hot) (step bench) | met |
| VBP, VBC move after a full-scale step | <= 0.5 mV | VBP 0.072 mV at slow_cold; VBC 1.78 (slow_hot) to 2.91 mV (fast_cold), 1.90 at slow_cold (step bench) | missed at VBC: pending `bias_kick` |
| IREF pin voltage (the reference's compliance) | | 0.463 V slow_cold, 0.638 V typical | recorded |
| bias start-up, VBP within 1 mV | <= 1.5 us at slow_cold | 0.19 us after the ramp (bias bench); VBP moves 0.26 mV from 2 us on (function bench) | met |
| unit current mismatch sigma(I)/I | <= 1 % | 0.73 % typical, 0.83 % slow_cold (unit bench, 100 samples) | met |

Bench times on one core at typical (8-core machine, four runs at once): function 434 s, sfdr 351 s, step 312 s,
static 261 s a sample, rout 106 s (`make sim` runs of 2026-12-24). Over the plan's 5 minutes for a whole-DAC
transient: function (2.34 us from power-up) and sfdr (1.82 us); what was tried is in `docs/failures.md` ("Bench
time"). The whole CI took 18 min 33 s on 8 cores, 18 min 24 s of it the sign-off's benches (22 min 19 s in the run
before, with other work on the machine).

What is open is listed in `signoff/pending` (CI prints it); design failures met on the way are in
`docs/failures.md`; each finding of the design review and what covers it is in `docs/review.md`.

## Tools the project needs

- `signoff`, the project's sign-off command (installed on the machine, not part of this repository). Its last line
  is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that fails stands in
  `signoff/pending`.
- xschem and ngspice (with the kit's OSDI models), the IHP SG13G2 kit 0.3.0 under `PDK_ROOT`, GNU make, Python 3
  with numpy, and pytest for the tests (`.ci/run` installs numpy and pytest from PyPI into `build/venv`).

## Commands

Run the main job, one bench at one corner (it builds the netlists first):

    make sim BENCH=sfdr CORNER=typical

Pass the tests (the pytest suite of the measurement code, then `signoff run` on each configuration in `signoff/`):

    make test

`.ci/run` does what CI does on a clean clone: installs what is used, then `make test`.

## Layout of the repository

`xschem/` leaf cells, `spice/` the levels above, `benches/` ngspice decks (`benches/blocks/` the blocks' own quick
benches), `measure/` the Python figures (INL/DNL, coherent FFT, settling, glitch) and the benches' posts,
`signoff/` the configuration, the locked limits and the open items, `tests/` (`tests/cases/` the stimuli with their
generator), `docs/`. Build outputs go to `build/`.
