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
 CLK ------> paidac_latch x 7: clock buffer, master-slave latch, buffers scaled to the bit's line,
 D<6:0> ---> cross-coupled NOR driver (make before break), one size for both sides of a bit       IOP = OUTP -+-> paidac_load:
                                                                                                 ION = OUTN -+   2 x rppd 390 ohm
```

| block | where | what it is |
|---|---|---|
| `paidac_bias` | `xschem/paidac_bias.sch` | input diode = replica of 4 whole units (CS + cascode); VBC from a triode device in series with a diode-connected cascode copy, fed by an NMOS mirror of one unit's current; 2.4 pF on VBP, 19.6 pF on VBC (cap_cmim) |
| `paidac_unit`, `paidac_array` | `xschem/paidac_unit.sch`, `xschem/paidac_array.sch`, `layout/paidac_array.py` | CS W/L 4/2 um, cascode 4/0.5 um, switches 4/0.3 um (ng = 2), tail capacitor 3/2 um, bodies at VDD; 127 separate instances grouped by bit; drawn with the kit's PCells, a dummy ring, VDD shields between every two bits' switch lines and within each pair, and a VSS port on the substrate ring |
| `paidac_latch` | `xschem/paidac_latch.sch` | per bit: clock buffer, master-slave latch, buffers sized stage by stage to the bit's line NU + NW (no dummy load), cross-coupled NOR output, one size for SWP and SWN; NU units driven, NW the drawn line in unit loads of 5.4 fF |
| `paidac_load` | `xschem/paidac_load.sch` | two rppd resistors, w = 4 um, l = 5.75 um |
| core, top | `spice/paidac_core.spice`, `spice/paidac.spice` | hand-written SPICE: blocks, each latch's NU and NW from the extracted lines (the mean of SWP and SWN), estimated wires between the blocks (kit cparasitic, 0.1 fF/um) |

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
every bench of the sign-off simulates. The whole-DAC figures come from the CI run of commit 4723148 on a clean clone
with an empty HOME (`.ci/run`, 2026-12-25: `signoff run` on `signoff/paidac.toml` and `signoff/paidac_array.toml`,
with their `spec/values.csv` and the benches' post logs). In it every row below was as stated, `paidac_array` ended
SIGNOFF PASS, and `paidac` ended SIGNOFF FAIL for one reason: two rows of `signoff/pending` (rail_excursion and
toggle_cost), listed as open before they had been measured at every corner, were met, and the sign-off refuses a
pending row under which nothing fails. The rows were removed in commit 24051e5, which changed no circuit and tightened
the project row analog_spur to -61 dBc, which the run's worst figure, -64.3 dBc, meets. The clean-clone CI run of
commit 4c3aadb gave the same values and ended SIGNOFF PASS for both configurations in 38 min 19 s, its bench runs
about 13,100 CPU-seconds. The run took 37 min 33 s on 8 cores. The benches' CPU times, which every deck prints
(`cpu_s`), summed to about 12,700 s, 3.53 CPU-hours (the CI budget is 4, the aim 3): function 1,455 s (774 s the
power-up at slow_cold, about 170 s each of the others), sfdr 3,571 s (680 to 740 s a corner), static 4,557 s (548 to
589 s a sample), step 2,376 s (462 to 489 s), the model bench 287 s, rout 89 s, margins 50 s, and the runs of the two
faults 339 s; the array's configuration adds drc (122 s), its rout and coupling benches (98 s), lvs and pex (7 s
each).

### Rows of the specification

The datasheet (`doc/datasheet.md`) gives the same figures as minimum, typical and maximum, with its curves. The
table gives each row's worst figure over the five locked corners (or the eight mismatch samples) and its range.

| figure | row | limit | worst (where) | range | view | status |
|---|---|---|---|---|---|---|
| differential full scale, mV | function_typical | 380 to 420 at typical | 398.0 (typical) | 358.3 fast_cold to 439.1 slow_hot (rppd +-10 %) | extracted array | met |
| largest code error, LSB | function | <= 0.5 | 0.032 (slow_cold, from power-up) | 0.0023 to 0.032; the other corners start from the operating point (pending `function_power_up`) | extracted array | met |
| \|DNL\|, LSB | dnl | <= 0.5, 8 mismatch samples at typical | 0.159 (sample 4) | 0.036 to 0.159 | extracted array | met |
| \|INL\|, LSB | inl | <= 0.5, 8 mismatch samples at typical | 0.096 (sample 2) | 0.033 to 0.096 | extracted array | met |
| SFDR, 7-in-128 tone, dB | sfdr, sfdr_typical | >= 45 | 56.70 (typical) | 56.70 to 56.82 (slow_cold); the codes' own ceiling is 57.12 | extracted array | met |
| output resistance, kOhm | rout | >= 60 at slow_cold | 24,950 (slow_cold) | the array alone: 26,772 (`signoff/paidac_array.toml`) | extracted array | met |
| settling of a full-scale step to +-0.5 LSB, ns | settling | <= 8 | 5.10 (slow_hot) | 4.11 fast_cold to 5.10 | extracted array | met |
| supply power, mW | power | <= 2 at typical | 1.014 (typical) | 0.867 (slow_cold) to 1.177 (fast_cold) | extracted array | met |
| glitch impulse 63 -> 64, pV*s | glitch (stretch) | <= 2 | 2.79 (slow_hot) | 2.18 fast_cold, 2.21 skewed_cold, 2.48 slow_cold, 2.50 typical; net -1.45 to -1.82 | extracted array | missed (pending `glitch_stretch`) |
| model SFDR at 7/128, at 31/128; gap to the transistors at typical | sfdr_model (stretch), sfdr31_model (stretch), goal model_sfdr_gap_db <= 2 dB | >= 45, >= 42; gap <= 2 | 57.08, 51.48 (typical) | gap 0.38 dB (57.08 against 56.70) | model, parameters from the model bench on the extracted array | met |

### Project rows and budgets of the architecture

The table gives the figures that the architecture's budgets and the project's own rows judge.

| figure | budget or row | measured (where) | view, bench | status |
|---|---|---|---|---|
| smallest Vds - Vdsat of CS, cascode, switch, mV | sat_margin (project row, R8) | 58.9 (slow_cold, the CS); 59.0 (slow_hot, the cascode) | extracted array, margins bench | met |
| analog spur level, dBc | analog_spur (project row, R14), <= -61: the 45 dB budget's -48.4 tightened, once the switch drive was redone, to the worst corner rounded outward to a whole dB plus 3 dB | -64.3 (typical); -65.5 skewed_cold, -66.1 slow_hot, -66.2 fast_cold, -66.7 slow_cold | extracted array, sfdr bench | met |
| switch-gate lines beyond the rails, mV | rail_excursion (project row, R21), <= 50 | 46.3 (slow_cold, below VSS); 40.4 slow_hot, 42.1 skewed_cold, 42.8 typical, 44.1 fast_cold | extracted array, step bench | met |
| toggle cost, the direction-independent switching charge a unit, largest over the bits, pV*s | toggle_cost (project row, R20, R29), <= 0.05 | 0.0447 (slow_hot, bit 0); 0.0059 typical, 0.0066 skewed_cold, 0.0119 fast_cold, 0.0249 slow_cold (bit 0 at each); bits 1 to 6 at most 0.0060 | extracted array, sfdr post | met |
| model skew: largest delay of a bit against bit 0, each latch into its drawn line, ps | model_skew (project row), <= 8 at typical | 2.31 (typical) | extracted array, model bench | met |
| what the model lacks: the transistors' 7-in-128 record less the model's, dBc | <= -67 at typical (R3) | -65.2 (bin 21) | model against extracted array, `measure/model_gap.py` on the CI run | missed (pending `model_lack`) |
| skew of bit 6 against bits 0 to 5, ps | <= 5 typical, <= 8 any corner | 3.4 typical, 7.4 slow_cold, 2.2 slow_hot, 4.0 fast_cold, 2.6 skewed_cold | extracted array, step bench | met |
| switch-gate crossing, V | <= 0.1 | 0.038 (slow_cold) to 0.092 (fast_cold) | extracted array, step bench | met |
| tail rise during a transition, mV | <= 60 at slow_cold | 2.1 (slow_cold); at most 2.1 at any corner | extracted array, step bench | met |
| tail dip, mV, against the on-switch's Vds - Vdsat | 50 mV to spare at each corner | 21.3 typical, 24.6 slow_cold (of 279), 22.0 slow_hot (of 184), 21.5 fast_cold, 20.1 skewed_cold | extracted array, step bench; switch margins from the margins bench (slow_cold, slow_hot) and its run on the schematic at DC (203 typical, 221 fast_cold, 215 skewed_cold) | met |
| VBP kick after a full-scale step, mV | <= 0.5 | 0.049 to 0.056 | extracted array, step bench | met |
| VBC kick times the CS's gds / I | <= 1e-4 | at most 0.243 mV x 0.244 /V = 0.59e-4 (the largest kick, fast_cold, times the largest gds / I, slow_cold); 0.234 mV x 0.244 /V = 0.57e-4 at slow_cold, 0.214 mV x 0.159 /V = 0.34e-4 at slow_hot | extracted array, step bench; gds / I from the margins bench (0.16 to 0.24 /V over the corners) | met |
| supply power: latches, drivers and clock; whole DAC, mW | <= 0.35; <= 1.0 at typical | 0.364; 1.014 (0.651 the array and bias) | extracted array, sfdr bench | missed by 4 % and 1.4 % (pending `power_budget`) |
| tail voltage (on-switch Vsg at 4 uA) at slow_cold, V | <= 0.60 | 0.592 | extracted array, margins bench | met |
| IREF pin voltage (the reference's compliance), V | recorded | 0.463 slow_cold, 0.638 typical, 0.801 fast_cold | extracted array, sfdr bench | recorded |
| bias start-up: VBP within 1 mV, us | <= 1.5 at slow_cold | 1.14 us from power-up (0.94 us after the 0.2 us ramp) | schematic, function deck run to 2.4 us | met |
| unit current mismatch sigma(I)/I | <= 1 % | 0.674 % (mean over 100 samples) | schematic at DC, `make mismatch` | met |

### The drawn array

`make layout` draws 18 x 10 sites of 9.60 x 15.85 um (127 units, one spare, a ring of dummies whose every terminal
is on VDD) with the switch lines' spines beside them: 39,478 um^2 in all, 27,389 um^2 of it sites. Bit 0 takes a
centre site and the spare the site point-symmetric to it; every other bit is placed in point-symmetric pairs, so
each bit's centroid is the array's centre (bit 0 half a site off). In each row the switch-gate tracks run on Metal3
between VDD shields under a Metal4 VDD plane, each bit's pair with a shield between its two lines and the two
lines' places swapped from row to row, so that SWP and SWN of a bit are mirror images; the drops to the units' gates run on
Metal1 under a Metal2 VDD plane, with a VDD Metal1 shield between each unit's TAIL and its SWP drop; the spines run
on Metal5 between shields. The script prints each row's band: row 4, which holds five bits, needs 10.85 um of its
10.90 um. VBP and VBC run on Metal4 between VDD lines; IOP and ION on Metal5, 0.2 um wide, with a VDD line between
them, swapped from row to row. The substrate ring is the array's VSS port. The figures below are from the
extraction of the CI run (`layout/coupling.py`) and the layout script.

| figure | budget | measured |
|---|---|---|
| coupling between switch lines of different bits | <= 0.5 fF (row bit_coupling) | 0.138 fF (SWN5 to SWP6) |
| a pair's two lines apart, wire and gates | <= 2 % (row pair_mismatch) | 0.695 % (bit 6) |
| a pair's two lines coupled, of the line's capacitance | <= 4 % (row pair_coupling) | 0.781 % (SWN6) |
| switch lines' Elmore delay, spread over the bits | <= 1 ps | 0.600 ps (3.10 to 3.70 ps) |
| switch track coupling to VBP, VBC, worst | <= 0.5 fF | 0.119 fF (SWP6 to VBC) |
| switch track coupling to IOP less ION, worst | <= 0.5 fF | 3.98 fF (SWN6); about 0.062 fF a switch, inside the device cell: missed (pending `track_coupling`) |
| IOP, ION line capacitance | <= 200 fF each | 303.7, 298.9 fF (1.6 % apart, 7.7 fF between them): missed (pending `output_line_capacitance`) |
| VBP, VBC coupling to IOP and ION | <= 2 fF a bias line (coupling script) | VBP 1.83 and 1.79 fF (3.63 together): missed (pending `bias_output_coupling`); VBC 1.03 and 0.98 fF |
| switch lines, wire alone (SWP / SWN) | | bit 0: 109.1 / 108.9 fF ... bit 6: 871.0 / 862.7 fF |
| drc, lvs, pex (`signoff/paidac_array.toml`) | zero errors, match | 0 errors, match; rout of the array alone 26,772 kOhm at slow_cold |
| LU.b; wide-line spaces (own script) | <= 20 um; >= 0.22, 0.24, 0.6 um | no N+ outside a well; 0.22 (Metal1), 0.90 (Metal2), 0.24 (Metal3, Metal4, Metal5), 0.60 (Metal3 areas over 10 um) um |

![Drawn array](doc/paidac_array_layout.png)

### Runs outside CI

These runs are make targets; their figures are recorded here with the run that made them. Unless a row says
otherwise they ran on commit 4723148, the circuit and layout of the CI run above, on 2026-12-25.

| run | command | view | result |
|---|---|---|---|
| INL and DNL, 100 fixed-seed samples at typical (seed 20261224) | `make mismatch` (an earlier commit; the unit and bias schematics have not changed since) | schematic at DC (the extraction adds only capacitance) | worst \|INL\| 0.135 and \|DNL\| 0.203 LSB, both in the sample of seed 612240007; mean + 3 sigma 0.121 and 0.187 LSB; no sample misses 0.5 LSB; 251 s of simulation |
| 31-in-128 tone, every corner | `make sfdr31 SFDR31_CORNERS=typical,slow_cold,slow_hot,fast_cold SFDR31_JOBS=4` and `make build/long_skewed_cold/spec/values.csv` (skewed_cold, the run that model-gap31 reads) | extracted array | SFDR 55.11 dB typical, 55.96 slow_cold, 55.26 slow_hot, 55.60 fast_cold, 55.11 skewed_cold (the codes' ceiling is 56.25 dB; the aim of 50 dB is met at every corner); analog spur -58.9, -61.4, -60.5, -61.6 and -60.0 dBc; 742 to 783 CPU-s a run. Before the switch drive was redone: 51.87 dB typical, 46.38 slow_cold, 42.4 skewed_cold. A first try with the five runs beside CI at the lowest priority timed out (20 minutes of wall time) and gave no figure |
| the model against the transistors at 31 in 128 | `make model-gap31`; at typical and fast_cold `python3 -m measure.model_gap` on the runs above and the sweep's model runs | model and extracted array | slow_cold: transistors 55.96 dB and -61.4 dBc, model 53.88 dB and -59.2 dBc, what the model lacks -63.3 dBc (bin 35, the folded third harmonic); skewed_cold: 55.11 dB and -60.0 dBc against 51.84 dB and -55.8 dBc, lack -58.9 dBc; typical: 55.11 and -58.9 against 51.48 and -55.2, lack -56.7; fast_cold: 55.60 and -61.6 against 51.97 and -56.0, lack -59.4. The model is now 2.1 to 3.6 dB pessimistic at 31 in 128 (pending `model_31_gap`) |
| block benches at the crossings of the ranges | `make block CELL=... CORNERS=crossings`; the latch also `CORNERS=corners` (this commit) | schematic | every block works at every crossing; the latch's skew is 8.16 ps at ff_hot_low; see `doc/crossings.md` |
| INL and DNL of every code, 100 samples | `make linearity` (an earlier commit, the same schematics) | schematic at DC | `build/linearity/`: the same worst figures as `make mismatch`, per code with the envelope (datasheet, INL and DNL plot) |
| SFDR against tone frequency: the model at typical, slow_cold, fast_cold and skewed_cold, every odd tone 1 to 63 in 128 and 9 tones in 4096 periods | the steps of `make sweep` by hand: `signoff sim signoff/paidac.toml model --corner typical,slow_cold,fast_cold,skewed_cold -j 3 --out build/sweep/runs`, then `python3 -m measure.sweep` with the Makefile's arguments, on the sfdr runs of the same commit and the 31-in-128 runs above | model; transistor points from the sfdr bench and the 31-in-128 runs, extracted array | `build/sweep/sweep.csv`, datasheet plot: worst 45.42 dB (typical), 46.60 (slow_cold), 46.34 (fast_cold), 45.76 (skewed_cold) at 31.9 to 39.4 MHz in 128 periods, 47.26 to 48.82 dB in 4096 periods; at 7 in 128 the model reads 57.08, 56.85, 57.07, 57.07 dB against the transistors' 56.70, 56.82, 56.71, 56.76 dB; model skew 2.31, 9.19, 3.63, 3.33 ps |
| model bench at typical | in the CI run above | model, parameters from the extracted array | SFDR 57.08 dB (7/128), 51.48 dB (31/128), skew 2.31 ps, 63-to-64 glitch 1.32 pV*s (net -0.90) against the transistors' 2.50 (pending `model_glitch`); 287 s in CI, 256 s with three other runs beside it |
| two tones, 9 and 11 in 128 (5.625 and 6.875 MHz), each about half full scale, typical | `make twotone` (commit 6a0b082, the same circuit and layout) | extracted array; model with its parameters from the model bench at typical | transistors: IMD3 -71.1 dBc (2f1 - f2), IMD2 -86.1 dBc (f1 + f2), relative to one tone, tones 98.45 and 98.17 mV; model: IMD3 -67.2 dBc (2f2 - f1), IMD2 -84.2 dBc; the codes alone: IMD3 -73.5 dBc and no even-order product (the post prints -300 dBc for a bin with no power); the record's SFDR, 48.1 dB on both, is the codes' own quantisation; 663 CPU-s for the transistors; datasheet plot |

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
`make layout` (the GDS into `build/layout/`, with the placement table, the band table, the area and the switch
lines' delays), `make block CELL=paidac_latch CORNERS=crossings` (a block's benches at a corner set), `make mismatch`
(100 samples), `make sfdr31` (the 31-in-128 tone on the transistors at every corner), `make model-gap31` (the model
against the transistors at 31 in 128 at slow_cold and skewed_cold), `make model` and `make model-test` (the
Verilator model and its self-check, both also in `make test`), `make linearity` (INL and DNL of every code over the
100 samples), `make sweep` (the model's SFDR against frequency at typical, slow_cold, fast_cold and skewed_cold),
`make twotone` (two tones at typical, the transistors and the model), `make plots` (the datasheet's curves).
