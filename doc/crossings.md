# Paidac block benches at the crossings of the specification's ranges

The locked corners pair the slow process with the low supply and worst-case passives, and the fast process with the
high supply and best-case passives. The specification's ranges (1.08 to 1.32 V, -40 to 85 C, every process and passive
corner) allow other pairings, so each block's shortest bench was run once at the crossings below. None of these runs
is part of CI. Every figure is from the schematic (xschem netlists of the leaf cells with the kit's junction areas,
estimated wire loads in the benches), at one run per corner with the kit's mean models (no mismatch).

## 1. Corners

The crossing corners are defined in `benches/blocks/blocks.toml` beside the five locked ones, and
`make block CELL=... CORNERS=crossings` runs a cell's shortest bench at all of them.

| corner | process | supply, V | temperature, C | rppd, cap_cmim and wires |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | -40 | bcs |
| ss_hot_bcs | ss | 1.08 | 85 | bcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ff_hot_low_wcs | ff | 1.08 | 85 | wcs |
| ff_cold_wcs | ff | 1.32 | -40 | wcs |
| skewed_cold | sf | 1.08 | -40 | typical |
| fs_hot_high | fs | 1.32 | 85 | typical |

The array and the unit hold MOS devices only, so their figures at ff_hot_low and ff_hot_low_wcs are the same, and
those at ss_cold_bcs equal the locked slow_cold ones. The passives move the latch's line loads (the kit's cparasitic)
and the bias's decaps and resistor.

## 2. Latch and driver

The latch bench (`benches/blocks/paidac_latch.sp`) clocks the seven latches from power-up through codes 127, 0, 127,
0 into their switch pairs, each bit's line lumped as paidac_core gives it (the redrawn array's extraction: 109 to
867 fF of wire a line, the same on SWP and SWN), with an ideal tail current. These runs hold the latch as it ships:
one driver size a bit for both sides, every stage after B0 sized to the bit's line NU + NW with LMAX = 243 and
R = 0.035, B2's NMOS 1.5 um a unit, no dummy load (Paidac architecture, "Switch drive on drawn geometry"). The table
gives the worst bit and edge at each corner. The figures were made by
`make block CELL=paidac_latch CORNERS=crossings BLOCKS_JOBS=3` (2026-12-25, commit 4723148).

| corner | CLK to Q, ns | driver delay, ns | CLK to crossing, ns | crossing, V | skew, ps | tail rise, mV |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 0.310 | **0.430** | 0.740 | 0.035 | 3.23 | 30.8 |
| ss_hot_bcs | 0.313 | **0.416** | 0.728 | 0.047 | 3.70 | 32.7 |
| ff_hot_low | 0.207 | 0.268 | 0.472 | 0.075 | **8.16** | 29.9 |
| ff_hot_low_wcs | 0.208 | 0.272 | 0.477 | 0.074 | 6.04 | 30.4 |
| ff_cold_wcs | 0.137 | 0.181 | 0.315 | 0.086 | 3.97 | 26.7 |
| skewed_cold | 0.254 | **0.343** | 0.596 | 0.056 | 3.82 | 30.1 |
| fs_hot_high | 0.176 | 0.229 | 0.402 | 0.080 | 4.81 | 31.4 |
| budget | 0.6 | 0.3 | 0.9 | 0.1 | 5 typical, 8 any | 60 |

For comparison, the locked corners gave the following with the same circuit, from
`make block CELL=paidac_latch CORNERS=corners BLOCKS_JOBS=4` (the same commit), with the latch power bench's figure.

| corner | CLK to Q, ns | driver delay, ns | CLK to crossing, ns | crossing, V | skew, ps | tail rise, mV | latch power, uW |
|---|---|---|---|---|---|---|---|
| typical | 0.201 | 0.266 | 0.465 | 0.065 | 4.27 | 30.6 | 361 |
| slow_cold | 0.313 | **0.438** | 0.751 | 0.036 | 5.97 | 30.4 | 292 |
| slow_hot | 0.316 | **0.423** | 0.738 | 0.047 | 1.36 | 32.5 | 292 |
| fast_cold | 0.135 | 0.178 | 0.312 | 0.087 | 5.10 | 26.0 | **440** |
| skewed_cold | 0.254 | **0.343** | 0.596 | 0.056 | 3.82 | 30.1 | 291 |

Every bit powered up to code 0 and every measure found its event at every corner. The skew is set by bits 0 to 3,
whose short chains (the largest fanout G into the NOR) come late at the slow corners (bit 0 5.9 ps behind bit 6 at
slow_cold) and early at the fast ones (3.5 ps early at typical, 5.0 at fast_cold, 7.8 at ff_hot_low): R trades
the one against the other (the latch schematic records 0.036 and 0.0345), and ff_hot_low, a crossing that the
locked corners do not reach, misses the 8 ps of any corner by 0.16 ps on this bench. On the whole DAC with the
extracted array the step bench reads 3.3 ps at typical, 7.6 ps at slow_cold and 2.7 ps at skewed_cold (2026-12-25,
`signoff sim signoff/paidac.toml step`, commit 0258f7f, the same latch). The crossing level is highest at the fast
corners, 0.087 V at fast_cold, against 0.1 V. The driver delay misses its 0.3 ns budget at the slow process and at
skewed_cold, 0.343 to 0.438 ns: with LMAX = 243 every bit's B2 drives the NOR with a fanout G of 3.7 (bit 6) to 5.7
(bit 0), 0.03 to 0.04 ns slower than with LMAX = 205, which clamped bit 6 and left it 5.4 ps late. CLK to crossing
stays within the sum of both budgets (0.9 ns), 0.15 ns to spare at slow_cold. The row latch_driver_delay is kept
as a stretch row. The latch power bench's 440 uW at fast_cold is over its block row of 400 uW; at typical the latches
take 361 uW on this bench, over the plan's 0.35 mW for latches, drivers and clock.

## 3. Bias

The bias bench (`benches/blocks/paidac_bias.sp`) ramps the supply in 1 us with the 16 uA reference live, loads the
bias with one measured unit and 126 others, and steps the 126 from ION to IOP at 4 us. The figures were made by
`make block CELL=paidac_bias CORNERS=crossings`.

| corner | VBP, V | VBC, V | unit, uA | CS margin, mV | cascode margin, mV | tail, V | bias current, uA | start-up, us | VBC kick, mV |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 0.463 | 0.271 | 4.009 | 59.0 | 124.7 | 0.592 | 32.0 | 0.15 | 0.35 |
| ss_hot_bcs | 0.484 | 0.240 | 4.011 | 70.1 | 59.0 | 0.542 | 32.0 | 0.29 | 0.35 |
| ff_hot_low | 0.587 | 0.338 | 4.017 | 77.7 | 143.7 | 0.456 | 33.1 | 0.21 | 0.38 |
| ff_hot_low_wcs | 0.587 | 0.338 | 4.017 | 77.7 | 143.7 | 0.456 | 33.1 | 0.26 | 0.31 |
| ff_cold_wcs | 0.801 | 0.579 | 4.022 | 87.4 | 392.5 | 0.539 | 34.6 | 0.06 | 0.37 |
| skewed_cold | 0.536 | 0.340 | 4.013 | 62.0 | 183.4 | 0.531 | 32.6 | 0.13 | 0.34 |
| fs_hot_high | 0.749 | 0.475 | 4.021 | 99.1 | 263.8 | 0.551 | 33.7 | 0.20 | 0.38 |
| budget | | | 3.8 to 4.2 | >= 50 | >= 50 | <= 0.60 | <= 40 | <= 1.5 | |

VBP moved by at most 0.009 mV after the full-scale step (budget 0.5 mV). VBC takes longer than VBP to come within
1 mV after the ramp, 1.07 to 1.51 us (1.51 us at ff_hot_low_wcs), while the unit current is within 4 nA after 0.34
to 0.70 us. The least margins are the current source's 59.0 mV at ss_cold_bcs and the cascode's 59.0 mV at
ss_hot_bcs, both as at the locked slow corners, and the tail's 0.592 V at ss_cold_bcs is 8 mV inside its 0.60 V.

## 4. Array and unit

The array bench (`benches/blocks/paidac_array.sp`) holds code 127 with IOP and ION at 0.20 V and takes its bias from
paidac_bias. The unit bench (`benches/blocks/paidac_unit.sp`) biases one unit ideally, its current source at
Vdsat + 60 mV, with its output at 0.22 V. The figures were made by `make block CELL=paidac_array CORNERS=crossings`
and `make block CELL=paidac_unit CORNERS=crossings`.

| corner | I(IOP), uA | rout, MOhm | switch margin, mV | C(IOP), fF | unit rout, MOhm | unit switch margin at 0.22 V, mV |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 509.2 | 23.2 | 278.6 | 460 | 3136 | 258.0 |
| ss_hot_bcs | 509.4 | 25.9 | 183.6 | 479 | 3301 | 163.1 |
| ff_hot_low | 510.2 | 30.3 | **95.1** | 572 | 3461 | **74.7** |
| ff_hot_low_wcs | 510.2 | 30.3 | 95.1 | 572 | 3461 | 74.7 |
| ff_cold_wcs | 510.8 | 54.0 | 221.2 | 529 | 5580 | 200.6 |
| skewed_cold | 509.7 | 26.8 | 215.1 | 517 | 3479 | 194.5 |
| fs_hot_high | 510.7 | 67.9 | 191.6 | 491 | 6875 | 171.0 |
| budget | 482.6 to 533.4 | >= 0.06 | >= 50 | <= 400 with wires | >= 7.6 | >= 50 |

The fast process at the low supply and 85 C is the crossing that the locked corners do not reach: the switch's
|Vth| is least there, so the tail sits at 0.456 V and the on-switch keeps 95 mV over its Vdsat at 0.20 V and 75 mV at
0.22 V, against 180 to 280 mV at the locked corners. It stays above the 50 mV budget.

## 5. Misses

The latch's driver delay misses its budget at the slow process and at skewed_cold (section 2), by 0.009 to 0.100 ns over
the crossings and the locked corners, and its skew reaches 8.05 ps at slow_cold, past the 8 ps budget. The array's own capacitance on IOP with every switch on, 460 to 572 fF (501 fF at typical),
misses the output budget of 400 fF for array and wires together at every corner, crossing or locked. With the drawn
output lines besides, the whole DAC on the extracted array settles in 5.1 to 6.2 ns against the row's 8 ns (README,
Results), past the 5.2 ns that the plan's timing budget added up to. No block stopped working, so neither the latch nor the bias was changed for a crossing.

## 6. Mismatch of the array at typical

`make mismatch` runs the array with its bias at DC in 100 fixed-seed mismatch samples (`signoff sim ... array_units
--samples 100 --seed 20261224`), reads each unit's current source current at the operating point, and scores all
128 codes from the bits' sums (endpoint fit, differential). It writes `build/blocks/mismatch/mismatch.csv` (each
sample's seed, full scale, unit spread, worst INL and DNL and their codes) and `mismatch.txt`.

| figure | worst sample (seed) | mean + 3 sigma over samples | limit |
|---|---|---|---|
| \|INL\|, LSB | 0.135 (612240007) | 0.121 | 0.5 |
| \|DNL\|, LSB | 0.203 (612240007) | 0.187 | 0.5 |

The units' spread, sigma(I)/I, was 0.674 % on average over the samples. No sample missed 0.5 LSB. The run took
251 s of simulation on one core.
