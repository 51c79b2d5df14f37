# Paidac

Paidac is a 7-bit, 80 MS/s, binary-weighted current-steering DAC on IHP SG13G2 for the transmit baseband of a
low-power radio: 1.08 to 1.32 V, -40 to 85 C, 127 PMOS units of 4 uA (508 uA full scale) steered into two on-chip
rppd loads of 390 ohm, 0 to 200 mV on each output and 400 mV differential peak to peak into 1 pF each. Its main
figure is an SFDR of at least 45 dB. A stacked cascode mirror runs out of headroom at 1.08 V, so the current cells'
cascodes are biased by a low-voltage cascode mirror: added devices place the cascode gate one saturation voltage
(plus about 60 mV) above the current source's, and leave the rest of the supply to the switch.

The unit array is drawn as one common-centroid array, extracted (capacitance only) and simulated inside the whole
DAC by every bench of the sign-off. Bias, latches and loads are schematics with estimated wires between the blocks.

```
 IREF --> paidac_bias --VBP, VBC--> paidac_array: 127 units, bit k = 2^k units, drawn 18 x 10 sites
 16 uA    low-voltage cascode         unit: VDD -> CS 4/2 um (VBP) -> cascode 4/0.5 um (VBC) -> TAIL -+- switch -> IOP
 sunk by  mirror, cap_cmim decaps                                    tail capacitor 3/2 um on TAIL     +- switch -> ION
 the bench                                        ^ SWP<k>, SWN<k>
 CLK ------> paidac_latch x 7: clock buffer, master-slave latch, load-matched buffers,
 D<6:0> ---> cross-coupled NOR driver (make before break), each side sized from its drawn line   IOP = OUTP -+-> paidac_load:
                                                                                                 ION = OUTN -+   2 x rppd 390 ohm
```

| block | where | what it is |
|---|---|---|
| `paidac_bias` | `xschem/paidac_bias.sch` | input diode = replica of 4 whole units (CS + cascode); VBC from a triode device in series with a diode-connected cascode copy, fed by an NMOS mirror of one unit's current; 2.4 pF on VBP, 19.6 pF on VBC (cap_cmim) |
| `paidac_unit`, `paidac_array` | `xschem/paidac_unit.sch`, `xschem/paidac_array.sch`, `layout/paidac_array.py` | CS W/L 4/2 um, cascode 4/0.5 um, switches 4/0.3 um (ng = 2), tail capacitor 3/2 um, bodies at VDD; 127 separate instances grouped by bit; drawn with the kit's PCells, a dummy ring and VDD shields |
| `paidac_latch` | `xschem/paidac_latch.sch` | per bit: clock buffer, master-slave latch, buffers whose load is matched across bits by dummies (NMAX), cross-coupled NOR output; NU units driven, NWP and NWN the drawn SWP and SWN lines in unit loads |
| `paidac_load` | `xschem/paidac_load.sch` | two rppd resistors, w = 4 um, l = 5.75 um |
| core, top | `spice/paidac_core.spice`, `spice/paidac.spice` | hand-written SPICE: blocks, each latch's NU, NWP, NWN from the extracted lines, estimated wires between the blocks (kit cparasitic, 0.1 fF/um) |

Pins of `paidac`:

| pin | direction | domain | description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | the DAC's own supply; the bench drivers have their own |
| IREF | input | current | 16 uA sunk from the pin by the reference |
| CLK | input | VDD | clock; codes are taken on its rising edge |
| D0 to D6 | input | VDD | code, D6 the MSB; D<k> = 1 steers bit k's 2^k units to OUTP |
| OUTP, OUTN | output | 0 to 0.2 V | differential current output into the on-chip loads; 1 pF each on the bench |

## Results

Every figure below names its view. *Extracted array* means the whole DAC with the drawn unit array extracted
(capacitance only) and bias, latches and loads as schematics with estimated wires between the blocks; this is what
every bench of the sign-off simulates. The whole-DAC figures come from the CI runs of commits 7f1e832 and 512d327 on clean
clones with an empty HOME (`.ci/run`, 2026-12-25: `signoff run` on `signoff/paidac.toml` and
`signoff/paidac_array.toml`, with their `spec/values.csv` and the benches' post logs), which gave the same values and
each ended SIGNOFF OPEN for `paidac` (only the model's goal open) and SIGNOFF PASS for `paidac_array`. The first took
43 min 19 s on 8 cores, the second 47 min 41 s while the 31-in-128 runs shared the machine; a third run, of commit
6e1d3f9 (this README's figures added), gave the same values in 39 min 37 s; the benches took about
850 s a function run, 930 s a sfdr run, 710 s a static sample, 560 s a step run, 88 s for rout and 26 s for margins,
eight at once. The clean-clone CI run of commit 752e035, which added the model bench and its fault, gave the same
figures for the transistors and ended SIGNOFF PASS for both configurations, the model's goal met, in 51 min 45 s; in
it the model bench took 330 s and the sfdr bench at slow_cold 1,020 s.

### Rows of the specification

The datasheet (`doc/datasheet.md`) gives the same figures as minimum, typical and maximum, with its curves. The
table gives each row's worst figure over the five locked corners (or the eight mismatch samples) and its range.

| figure | row | limit | worst (where) | range | view | status |
|---|---|---|---|---|---|---|
| differential full scale, mV | function_typical | 380 to 420 at typical | 397.5 (typical) | 358.1 fast_cold to 439.0 slow_hot (rppd +-10 %) | extracted array | met |
| largest code error from power-up, LSB | function | <= 0.5 | 0.070 (slow_hot) | 0.051 to 0.070 | extracted array | met |
| \|DNL\|, LSB | dnl | <= 0.5, 8 mismatch samples at typical | 0.099 (sample 1) | 0.045 to 0.099 | extracted array | met |
| \|INL\|, LSB | inl | <= 0.5, 8 mismatch samples at typical | 0.089 (sample 2) | 0.053 to 0.089 | extracted array | met |
| SFDR, 7-in-128 tone, dB | sfdr, sfdr_typical | >= 45 | 49.06 (skewed_cold) | 49.06 to 56.62 (typical); the codes' own ceiling is 57.12 | extracted array | met |
| output resistance, kOhm | rout | >= 60 at slow_cold | 4,894 (slow_cold) | the array alone: 4,889 (`signoff/paidac_array.toml`) | extracted array | met |
| settling of a full-scale step to +-0.5 LSB, ns | settling | <= 8 | 6.21 (skewed_cold) | 5.08 fast_cold to 6.21 | extracted array | met |
| supply power, mW | power | <= 2 at typical | 1.273 (typical) | 1.07 (slow corners) to 1.52 (fast_cold) | extracted array | met |
| glitch impulse 63 -> 64, pV*s | glitch (stretch) | <= 2 | 21.9 (skewed_cold) | 2.26 fast_cold, 2.68 typical, 2.95 slow_hot, 11.5 slow_cold; net 11.4 and 21.9 at the cold corners | extracted array | missed (pending `glitch_stretch`) |
| model SFDR at 7/128, at 31/128; gap to the transistors at typical | sfdr_model (stretch), sfdr31_model (stretch), goal model_sfdr_gap_db <= 2 dB | >= 45, >= 42; gap <= 2 | 56.46, 53.18 (typical) | gap 0.16 dB (56.46 against 56.62) | model, parameters from the model bench on the extracted array (CI run of 752e035) | met |

### Project rows and budgets of the architecture

The table gives the figures that the architecture's budgets and the project's own rows judge.

| figure | budget or row | measured (where) | view, bench | status |
|---|---|---|---|---|
| smallest Vds - Vdsat of CS, cascode, switch, mV | sat_margin (project row, R8) | 58.9 (slow_cold, the CS); 59.0 (slow_hot, the cascode) | extracted array, margins bench | met |
| analog spur level, dBc | analog_spur (project row, R14), <= -48.4 | -49.5 (skewed_cold); -54.1 slow_cold, -55.7 fast_cold, -56.7 slow_hot, -58.2 typical | extracted array, sfdr bench | met |
| model skew: largest delay of a bit against bit 0, each latch into its drawn line, ps | model_skew (project row), <= 8 at typical | 7.09 (typical) | extracted array, model bench | met |
| what the model lacks: the transistors' 7-in-128 record less the model's, dBc | <= -67 at typical (R3) | -65.3 (bin 51); at 31 in 128 -58.9 | model against extracted array, `measure/model_gap.py` | missed (pending `model_lack`) |
| skew of bit 6 against bits 0 to 5, ps | <= 5 typical, <= 8 any corner | 3.4 typical, 7.3 slow_cold, 7.0 slow_hot, 2.4 fast_cold, 6.7 skewed_cold | extracted array, step bench | met |
| switch-gate crossing, V | <= 0.1 | 0.029 to 0.057 (fast_cold) | extracted array, step bench | met |
| tail rise during a transition, mV | <= 60 at slow_cold | 1.5 (slow_cold); at most 1.5 at any corner | extracted array, step bench | met |
| tail dip, mV, against the on-switch's Vds - Vdsat | 50 mV to spare at each corner | 47 of 203 (typical), 64 of 279 (slow_cold), 51 of 184 (slow_hot), 50 of 221 (fast_cold), 72 of 215 (skewed_cold) | extracted array, step bench; switch margins from the margins bench (slow_cold, slow_hot) and its run on the schematic at DC (the other corners) | met (a tail capacitor in each unit, Paidac design failures) |
| VBP kick after a full-scale step, mV | <= 0.5 | 0.26 to 0.29 | extracted array, step bench | met |
| VBC kick times the CS's gds / I | <= 1e-4 | 0.60 mV x 0.244 /V = 1.5e-4 (slow_cold); 1.3e-4 fast_cold, 1.7e-4 skewed_cold; 0.96e-4 typical, 0.87e-4 slow_hot | extracted array, step bench; gds / I from the margins bench (typical, fast_cold, skewed_cold: the same bench on the schematic, at DC, where the extraction changes nothing) | missed at three corners (pending `bias_kick`) |
| tail voltage (on-switch Vsg at 4 uA) at slow_cold, V | <= 0.60 | 0.592 | extracted array, margins bench | met |
| IREF pin voltage (the reference's compliance), V | recorded | 0.463 slow_cold, 0.639 typical, 0.801 fast_cold | extracted array, sfdr bench | recorded |
| bias start-up: VBP within 1 mV, us | <= 1.5 at slow_cold | 1.14 us from power-up (0.94 us after the 0.2 us ramp) | schematic, function deck run to 2.4 us | met |
| unit current mismatch sigma(I)/I | <= 1 % | 0.674 % (mean over 100 samples) | schematic at DC, `make mismatch` | met |

### The drawn array

`make layout` draws 18 x 10 sites of 9.6 x 11.05 um (127 units, one spare, a ring of dummies whose every terminal is
on VDD), 27,268 um^2 in all. Bit 0 takes a centre site and the spare the site point-symmetric to it; every other bit
is placed in point-symmetric pairs, so each bit's centroid is the array's centre (bit 0 half a site off). Switch-gate
tracks run on Metal2 under a Metal3 VDD plane with a Metal2 VDD line below them; VBP and VBC on Metal4 between VDD
lines; IOP and ION on Metal5, 0.2 um wide, with a VDD line between them, swapped from row to row. The figures below
are from the extraction of the same commit (`signoff extract`, `layout/coupling.py`) and the layout script.

| figure | budget | measured |
|---|---|---|
| switch lines' Elmore delay, spread over the bits | <= 1 ps | 0.646 ps (2.2 to 2.8 ps) |
| switch track coupling to VBP, VBC, worst | <= 0.5 fF | 0.458 fF (SWN4 to VBC) |
| switch track coupling to IOP less ION, worst | <= 0.5 fF | 4.17 fF (SWP6); about 0.06 fF a switch, inside the device cell: missed |
| IOP, ION line capacitance | <= 200 fF each | 253.0, 248.8 fF (1.7 % apart, 3.2 fF between them): missed |
| VBP, VBC coupling to IOP or ION | none planned | at most 1.80 fF |
| switch lines, wire alone (SWP / SWN) | | bit 0: 67 / 49 fF ... bit 6: 674 / 603 fF |
| drc, lvs, pex (`signoff/paidac_array.toml`) | zero errors, match | 0 errors, match; rout of the array alone 4,889 kOhm at slow_cold |
| LU.b; wide-line spaces (own script) | <= 20 um; >= 0.22, 0.24, 0.6 um | no N+ outside a well; 0.22 (Metal1), 0.25 (Metal2, Metal4), 0.60 (Metal3 and its 10 um rule), 0.50 (Metal5) um |

![Drawn array](doc/paidac_array_layout.png)

### Runs outside CI

These runs are make targets; their figures are recorded here with the run that made them.

| run | command | view | result |
|---|---|---|---|
| INL and DNL, 100 fixed-seed samples at typical (seed 20261224) | `make mismatch` | schematic at DC (the extraction adds only capacitance) | worst \|INL\| 0.135 and \|DNL\| 0.203 LSB, both in the sample of seed 612240007; mean + 3 sigma 0.121 and 0.187 LSB; no sample misses 0.5 LSB; 251 s of simulation |
| 31-in-128 tone, typical and slow_cold | `make sfdr31` (2026-12-25, the circuit and layout of the CI run) | extracted array | SFDR 51.87 dB at typical, 46.38 dB at slow_cold (the codes' ceiling is 56.25 dB; the model's stretch row asks 42); analog spur -56.3 and -48.6 dBc; on the schematic, before the layout key, it was 56.26 and 54.81 dB |
| block benches at the crossings of the ranges | `make block CELL=... CORNERS=crossings` | schematic | every block works at every crossing; see `doc/crossings.md` |
| INL and DNL of every code, 100 samples | `make linearity` (2026-12-25) | schematic at DC | `build/linearity/`: the same worst figures as `make mismatch`, per code with the envelope (datasheet, INL and DNL plot) |
| SFDR against tone frequency: the model at typical, slow_cold and fast_cold, every odd tone 1 to 63 in 128 and 9 tones in 4096 periods | `make sweep` (2026-12-25) | model; transistor points from the sfdr bench at the three corners and `make sfdr31`, extracted array | `build/sweep/sweep.csv`, datasheet plot: worst 45.04 dB (typical), 50.47 (slow_cold), 44.92 (fast_cold) at 30.6 to 39.4 MHz in 128 periods; at 7 in 128 the model reads 56.46, 54.87, 55.37 dB against the transistors' 56.62, 53.33, 55.70 dB |
| model bench at typical | `signoff sim signoff/paidac.toml model --corner typical` (2026-12-25) | model, parameters from the extracted array | SFDR 56.46 dB (7/128), 53.18 dB (31/128), skew 7.09 ps, 63-to-64 glitch 6.16 pV*s against the transistors' 2.68 (pending `model_glitch`); 325 s on one core |

### Definitions

The glitch impulse of a transition is the area between the differential output and an ideal step from the level
before the clock edge to the final level, placed at the output's last crossing of its mid level so that the
converter's latency is not counted. The parts above and below the ideal step are integrated apart over the period
after the edge, and `glitch_pvs` is the larger of the two, so that the lobes of a doublet cannot cancel. Their
difference, the net area `glitch_net_pvs`, is printed beside it: when it is close to the impulse in size, the error
is one-signed (a late bit, or charge drawn from the tails) rather than a doublet.

The analog spur level (`analog_spur_dbc`) is the largest spur, DC to 40 MHz with the tone's bin left out, of the
output less the ideal held codes passed through a fitted gain, offset, delay and single pole, relative to the tone.

What is open is listed in `signoff/pending` (CI prints it); design failures met on the way are in
`doc/failures.md`; each finding of the design review and what covers it is in `doc/design_review.rst`; the block
benches at the crossings of the specification's ranges are in `doc/crossings.md`.

## Layout of the repository

`xschem/` leaf cells, `spice/` the levels above, `layout/` the array's script with its rule and coupling readers,
`benches/` ngspice decks (`benches/blocks/` the blocks' own benches, `benches/long.toml` the runs too long for CI),
`measure/` the Python figures (INL/DNL, coherent FFT and analog spur level, settling and glitch, margins, the
model bench, the sweep and the plots) and the benches' posts, `model/` the real-number SystemVerilog model with its
self-check and record player, `signoff/` the configurations, the locked limits and the open items, `tests/` (`tests/cases/` the
stimuli with their generator, `tests/faults/` the planted faults), `doc/` (the design review table, the crossings,
the design failures, the datasheet and its plots). Build outputs go to `build/`.

## Tools the project needs

- `signoff`, the project's sign-off command (installed on the machine, not part of this repository). Its last line
  is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that fails stands in
  `signoff/pending`.
- xschem and ngspice (with the kit's OSDI models), the IHP SG13G2 kit 0.3.0 under `PDK_ROOT`, KLayout's Python
  module with the kit's PCells (`PYTHON_EXE`), GNU make, Python 3 with numpy, and pytest for the tests (`.ci/run`
  installs numpy and pytest from PyPI into `build/venv`, and the klayout package there if `PYTHON_EXE` has none).
- Verilator 5.046 with a C++ compiler, for the model (`make model`). The model uses `--sched-zero-delay`, which
  Debian's packaged Verilator 5.032 does not take; `.ci/run` installs the package only when no verilator is on the
  PATH.
- matplotlib, for `make plots` only (not in CI): `build/venv/bin/python -m pip install matplotlib`.

## Commands

Run the main job, one bench at one corner (it builds the netlists, the stimuli and the layout first):

    make sim BENCH=sfdr CORNER=typical

Pass the tests (the pytest suite, then `signoff run` on each configuration in `signoff/`):

    make test

`.ci/run` does what CI does on a clean clone: installs what is used, then `make test`. Outside CI:
`make layout` (the GDS into `build/layout/`, with the placement table and the switch lines' delays),
`make block CELL=paidac_latch CORNERS=crossings` (a block's benches at a corner set), `make mismatch` (100 samples),
`make sfdr31` (the 31-in-128 tone on the transistors), `make model` and `make model-test` (the Verilator model and
its self-check, both also in `make test`), `make linearity` (INL and DNL of every code over the 100 samples),
`make sweep` (the model's SFDR against frequency at typical, slow_cold and fast_cold), `make plots` (the
datasheet's curves).
