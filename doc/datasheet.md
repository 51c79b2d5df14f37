# Paidac: 7-bit, 80 MS/s current-steering DAC on IHP SG13G2

## 1. Description

Paidac is a 7-bit, 80 MS/s, binary-weighted current-steering DAC for the transmit baseband of a low-power radio. It
runs from a single 1.08 to 1.32 V supply over -40 to 85 C. 127 PMOS cascode units of 4 uA (508 uA full scale) are
steered by differential switches into two on-chip rppd loads of 390 ohm, so each output swings 0 to 200 mV and the
differential output 400 mV peak to peak into 1 pF on each side. At this supply a stacked cascode mirror has no
headroom left, so the cascodes are biased by a low-voltage cascode mirror that sets each cascode gate one saturation
voltage above its current source's drain. A latch and driver per bit moves the crossing of the two switch controls
low, so that both switches of a unit are never off together (make before break).

The unit array is drawn as one common-centroid array and extracted; every figure of the whole DAC in this datasheet
comes from simulations with that extraction in place, unless a row names another view. The bias, latches and loads
are schematics with estimated wires between the blocks. A real-number SystemVerilog model, with parameters made by
block simulations at each corner, serves chip-level simulation (section 8).

The block diagram shows the four blocks and their signals.

```
            +-------------+  VBP, VBC   +------------------------------------------+
 IREF ----->| paidac_bias |------------>| paidac_array: 127 units, bit k = 2^k     |---> OUTP (IOP) --+
 (16 uA)    +-------------+             | unit: CS -> cascode -> TAIL -> 2 switches |---> OUTN (ION) --+
                                        +------------------------------------------+                  |
 CLK ------>+--------------------+  SWP<6:0>, SWN<6:0>  ^                              +-------------+ |
 D<6:0> --->| paidac_latch  x 7  |----------------------+                              | paidac_load |<+
            +--------------------+                                                     | 2 x 390 ohm |
                                                                                       +-------------+
```

## 2. Pin description

The table lists the pins of the top cell `paidac`.

| pin | direction | domain | description |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the DAC's supply |
| VSS | supply | 0 V | ground |
| IREF | input | current | 16 uA sunk from the pin by an external reference |
| CLK | input | VDD | clock; the code is taken on the rising edge |
| D0 to D6 | input | VDD | code, D6 the MSB, changed on the falling edge of CLK; D<k> = 1 steers bit k's 2^k units to OUTP |
| OUTP, OUTN | output | 0 to 0.2 V | differential output across the on-chip loads |

## 3. Operating conditions

The design is simulated over the conditions below. Slow corners take the kit's worst-case passives (rppd +10 %),
fast corners the best case.

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V | |
| temperature | -40 | 27 | 85 | C | |
| clock rate | | 80 | | MS/s | |
| reference current into IREF | | 16 | | uA | from a source of at least 10 MOhm |
| IREF pin voltage (compliance the reference must give) | 0.463 | 0.638 | 0.801 | V | slow_cold, typical, fast_cold; sfdr bench, extracted array |
| load on each output | | 1 | | pF | besides the on-chip rppd load |
| clock and data edges | | 50 | | ps | PWL sources through kit standard-cell buffers (`sg13g2_buf_4`, `sg13g2_buf_2`) |

Routing IREF: the pin is VBP itself through R1 (about 600 ohm, section 6.1), so whatever couples into the route
from the reference couples into every current source's gate. VBP carries about 12 pF (2.4 pF of cap_cmim and about
10 pF of current-source gates): each fF from a full-swing (1.2 V) line moves VBP by about 0.1 mV, 0.1 % of a unit's
current at gm/I near 10 /V, and a line that switches with the data puts that much of the code into the output. Run
the IREF route shielded by VSS or VDD, away from the clock, the data and the outputs, as the array's own VBP line is.

The five corners of the sign-off are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08
V, 85 C), fast_cold (ff, 1.32 V, -40 C) and skewed_cold (sf, 1.08 V, -40 C), where the slow NMOS pull-down of the
drivers meets the fast PMOS pull-up and lifts the switch-control crossing.

## 4. Electrical characteristics

The table gives each figure as its least, typical and largest value over the five corners (or over the mismatch
samples where it says so). *Extracted array* means the whole DAC with the drawn array extracted (capacitance only);
*model* means the real-number model with its parameters from the model bench at the corner. The runs are:
[CI] the sign-off (`signoff run signoff/paidac.toml`) in the clean-clone CI run of commit 4723148 named in the
README; [M] the model bench at typical in the same run; [S] `make sweep`; [L] `make linearity`; [T] `make sfdr31`
(runs S and T of commit 4723148, 2026-12-25, README "Runs outside CI").

| parameter | conditions | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| resolution | | | 7 | | bit | | |
| differential full scale (code 127 less code 0) | | 358.3 | 398.0 | 439.1 | mV | extracted array | CI, function bench |
| largest code error against the line through codes 0 and 127 | from power-up at slow_cold, from the operating point at the other corners | | 0.0023 | 0.032 | LSB | extracted array | CI, function bench |
| \|DNL\| | typical, 8 mismatch samples | | | 0.159 | LSB | extracted array | CI, static bench |
| \|INL\| | typical, 8 mismatch samples | | | 0.096 | LSB | extracted array | CI, static bench |
| \|DNL\|, \|INL\| | typical, 100 mismatch samples at DC | | | 0.203, 0.135 | LSB | schematic | L |
| mean + 3 sigma of each sample's worst \|DNL\|, \|INL\| | typical, 100 samples | | 0.187, 0.121 | | LSB | schematic | L |
| unit current mismatch sigma(I)/I | typical, 100 samples | | 0.674 | | % | schematic | `make mismatch` |
| SFDR, DC to 40 MHz | 4.375 MHz tone (7 in 128) | 56.70 | 56.70 | 56.82 | dB | extracted array | CI, sfdr bench |
| SFDR, DC to 40 MHz | 19.375 MHz tone (31 in 128) | 55.11 | 55.11 | 55.96 | dB | extracted array | T |
| two-tone IMD3, relative to one tone | 5.625 and 6.875 MHz, each about half full scale, typical | | -71.1 | | dBc | extracted array | `make twotone` |
| two-tone IMD2, relative to one tone | the same | | -86.1 | | dBc | extracted array | `make twotone` |
| analog spur level | 7 in 128 | -66.7 | -64.3 | -64.3 | dBc | extracted array | CI, sfdr bench |
| output resistance of the conducting side | all units to OUTP at 0.2 V, slow_cold | 24,950 | | | kOhm | extracted array | CI, rout bench |
| settling of a full-scale step to +-0.5 LSB, from the clock edge | | 4.11 | 4.52 | 5.10 | ns | extracted array | CI, step bench |
| glitch impulse, 63 to 64 | | 2.18 | 2.50 | 2.79 | pV*s | extracted array | CI, step bench |
| skew of bit 6 against bits 0 to 5 | | 2.2 | 3.4 | 7.4 | ps | extracted array | CI, step bench |
| switch-control crossing | | 0.038 | 0.070 | 0.092 | V | extracted array | CI, step bench |
| switch-gate lines beyond the rails | below VSS or above VDD | | 42.8 | 46.3 | mV | extracted array | CI, step bench |
| latency, CLK edge to switch-control crossing | latches into lumped lines | 0.312 | 0.465 | 0.751 | ns | schematic | latch block bench (`doc/crossings.md`) |
| supply power | full-scale 7-in-128 tone, 80 MS/s | 0.867 | 1.014 | 1.177 | mW | extracted array | CI, sfdr bench |
| power of latches, drivers and clock | the same | 0.284 | 0.364 | 0.458 | mW | extracted array | CI, sfdr bench |
| bias start-up, VBP within 1 mV | slow_cold, from a 0.2 us ramp of VDD and IREF | | | 1.14 | us | schematic | function deck to 2.4 us |
| smallest Vds - Vdsat of current source, cascode and switch | code 127, outputs at 0.2 V, slow_cold and slow_hot | 58.9 | | | mV | extracted array | CI, margins bench |
| model SFDR | 7 in 128; typical, slow_cold, fast_cold, skewed_cold | 56.85 | 57.08 | | dB | model | M, S |
| model SFDR | 31 in 128; typical, slow_cold, fast_cold, skewed_cold | 51.48 | 51.48 | | dB | model | M, S |
| model SFDR less the transistors' | 7 in 128, typical | | 0.38 | | dB | model, extracted array | M and CI |
| model skew, largest delay of a bit against bit 0 | typical, slow_cold, fast_cold, skewed_cold | 2.31 | 2.31 | 9.19 | ps | model (latches into their drawn lines) | M, S |

The glitch stretch row (2 pV*s) is missed at every corner, by 0.18 to 0.79 pV*s, one-signed (section 7). The supply
power meets the specification's 2 mW and misses the plan's 1.0 mW by 1.4 % at typical.

## 5. Typical performance curves

The curves below are drawn by `measure/plots.py` (`make plots`) from the runs named in each footnote.

The output spectrum of the 7-in-128 tone at typical (sfdr bench, extracted array, CI run of commit 4723148) shows
the largest spur at 38.1 MHz, 56.7 dB below the tone. The codes alone, held without any analog error, reach 57.12 dB.

![Output spectrum, 7-in-128 tone, typical](spectrum_7_128.png)

SFDR against the tone's frequency comes from the model at four corners (`make sweep`'s steps, run S), with the
transistors' points at 7 and 31 in 128 beside it (the sfdr bench and run T, extracted array). Records of 128 periods
hold every odd tone from 1 to 63 cycles, as the sfdr bench does; records of 4096 periods, where no code repeats within
the record, spread the quantisation error over many more bins and read 1 to 3 dB higher. In the model the SFDR falls
towards fs/2, to 45.4 dB at 39.4 MHz at typical (128 periods), where the switching charges weigh most against the
tone. The model is held to the transistors at 7 in 128 at typical (0.38 dB apart); at 31 in 128 it is 2.1 to 3.6 dB
pessimistic at every corner it was run (51.48 dB against the transistors' 55.11 dB at typical; its third harmonic is
about 4 dB too large), so its figures above 15 MHz are a lower estimate. On the transistors the 31-in-128 tone reads
55.11 to 55.96 dB over the five corners, against a ceiling of 56.25 dB that the codes alone set.

![SFDR against frequency](sfdr_frequency.png)

Two tones at typical, 9 and 11 cycles in 128 periods (5.625 and 6.875 MHz), each about half of full scale (`make
twotone`, extracted array, and the model with its parameters at typical): the third-order products read -71.1 dBc on
the transistors (the codes alone -73.5 dBc) and -67.2 dBc in the model, the second-order ones -86.1 and -84.2 dBc.
The largest spurs of this record, 48 dB below a tone, are the codes' own quantisation.

![Two tones](twotone.png)

INL and DNL of every code over the 100 mismatch samples at typical, the worst sample and the envelope (`make
linearity`, schematic at DC; the unit and bias schematics have not changed since that run):

![INL and DNL](inl_dnl.png)

The full-scale step and the 63-to-64 transition at typical (step bench, extracted array, CI run of commit 4723148).
The step first swings about 150 mV the wrong way for half a nanosecond: the switch gates' edges couple into the
outputs through the switches' gate-drain capacitance. It is inside the settling time and repeats at every
full-scale step. At 63 to 64 the same coupling makes a short doublet of a few mV, and the output then dips about 3 mV
below its starting level and recovers over about 2 ns: 2.50 pV*s, net -1.71.

![Full-scale step and 63-to-64 glitch](step_glitch.png)

## 6. Block design

### 6.1 Bias (`paidac_bias`)

The bias takes the 16 uA reference into a replica of four whole units, current source and cascode, whose cascode
gate is set exactly as the units' are, so the replica's current source sees the units' drain voltage. The cascode
gate voltage VBC comes from a triode device in series with a diode-connected cascode copy, fed by an NMOS mirror of
one unit's current; it sits one saturation voltage plus about 60 mV above the current sources' drain. VBP and VBC are
decoupled by cap_cmim (2.4 pF and 19.6 pF).

| device | W/L (um) | count | role |
|---|---|---|---|
| M1 | 4 / 2 | 4 | replica current sources (diode) |
| M2 | 4 / 0.5 | 4 | replica cascodes |
| M3 | 4 / 2 | 1 | current source of the VBC branch |
| M4, M5 | 4 / 2 (NMOS) | 1, 3 | NMOS mirror feeding the VBC branch |
| M6 | 0.5 / 1 | 3 | triode device that sets the current sources' drop |
| M7 | 4 / 0.5 | 3 | diode-connected cascode copy |
| M8 | 1 / 1 (NMOS) | 1 | clamp of the IREF pin while VDD is down |
| R1 | rppd 1 / 2 | 1 | about 0.6 kOhm between the IREF pin node and the VBP gate line |
| C1, C2 | 40 x 40, 66 x 66 (x 3) | | decaps on VBP and VBC |

### 6.2 Unit and array (`paidac_unit`, `paidac_array`)

Each unit is a current source (MCS, W/L 4/2 um) under a cascode (MCC, 4/0.5 um) feeding the common source node TAIL
of two switches (MSP, MSN, 4/0.3 um, two fingers each), with a PMOS capacitor on TAIL (MCT, 3/2 um) that holds the
tail while the switches change over. Every body is on VDD. The array holds 127 separate units, bit k's 2^k units
grouped by bit, drawn as 18 x 10 sites of 9.60 x 15.85 um with a dummy ring and a spare, 39,478 um^2 with the
switch lines' spines. The placement is point-symmetric, so each bit's centroid is the array's centre (bit 0 half a
site off). Switch-gate tracks run on Metal3 between VDD shields under a Metal4 VDD plane, each bit's pair with a
shield between its two lines and their places swapped from row to row, so that SWP and SWN are mirror images
(0.70 % apart at most, 0.14 fF at most between lines of different bits); the drops to the gates run on Metal1 under a Metal2
VDD plane, with a VDD shield between each unit's TAIL and its SWP drop. VBP and VBC run on Metal4 between VDD lines,
and OUTP and OUTN on Metal5 with a VDD line between them, swapped from row to row. The substrate ring is the array's
VSS port.

### 6.3 Latch and driver (`paidac_latch`)

Each bit has a clock buffer, a master-slave latch, buffers and a cross-coupled NOR pair that drives the switch
gates, so that a gate line rises only after its partner has fallen. Both sides of a bit have one size, set stage by
stage from the bit's line L = NU + NW in unit loads of 5.4 fF (a switch gate's full-swing charge over VDD): the NOR's
input stage B2 has L / G units, with G = sqrt(0.035) (sqrt(243) + sqrt(243 - L)), which holds every bit's delay alike
for lines up to 243 unit loads; no dummy load. NW is each bit's extracted line, wire only, the mean of SWP and SWN.

| bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| units NU | 1 | 2 | 4 | 8 | 16 | 32 | 64 |
| line, wire only, fF | 109.0 | 159.4 | 152.1 | 286.3 | 637.6 | 734.3 | 866.9 |
| line NW, unit loads | 20.2 | 29.5 | 28.2 | 53.0 | 118.1 | 136.0 | 160.5 |

### 6.4 Loads (`paidac_load`)

Each output has one rppd resistor, W = 4 um, L = 5.75 um, about 390 ohm at typical.

## 7. Verification

Every row of the specification is held by `signoff run` in CI at the five corners (and 8 mismatch samples for
INL and DNL), on the extracted array, together with the array's own checks in `signoff/paidac_array.toml`: zero DRC
errors, an LVS match, its extraction and its output resistance. The project's own rows hold the saturation margin
at slow_cold and slow_hot, the analog spur level, the switch gates' excursion beyond the rails and the toggle cost
at every corner, and the model's skew at typical; the array's configuration holds the coupling between bits, the
mirror pairs' match and the coupling within a pair, read from the extraction. Four planted faults must each turn a
passing check into a failing one in CI, and do:

| fault | slip | caught by |
|---|---|---|
| `fault_bias_margin` | the bias's triode device drawn at the cascode's length | `sat_margin`, margins bench |
| `fault_layout_cascode` | a unit's cascode gate left unconnected in the layout | lvs of the array |
| `fault_driver_unscaled` | bit 6's latch and driver left at bit 0's size | `model_skew`, model bench |
| `fault_layout_shield` | the VDD shield between two bits' switch tracks left out | `bit_coupling`, coupling bench of the array |

Each block's shortest bench was also run at the crossings of the specification's ranges (slow and cold, fast and
hot at low supply, passives against transistors); every block works at every crossing (`doc/crossings.md`, the
schematic). 100 mismatch samples of the array and bias at DC give no code over 0.5 LSB (section 4, [L]).

What is not met is listed in `signoff/pending`, which CI prints: the glitch stretch row; the track coupling, output
line and bias-to-output budgets of the drawn array; the driver delay, power and decap-area budgets of the plan; what
the model lacks (a spur at -65.2 dBc in the transistors' record less the model's, against -67 dBc) and the model's
own 63-to-64 glitch (1.32 pV*s against the transistors' 2.50); the model's skew away from typical and its SFDR at 31
in 128, 2.1 to 3.6 dB below the transistors'; CI's CPU time
against the aim of 3 CPU-hours; the blocks not drawn yet; and the function rows' "from power-up", which the function
bench now does only at slow_cold. The design failures met on the way, with their causes and fixes, are in
`doc/failures.md`.

## 8. Using the model

`model/paidac.sv` is a real-number SystemVerilog model with the ports of `paidac` less the supplies and IREF:

| port | type | description |
|---|---|---|
| clk | input logic | the clock; the code is taken on its rising edge |
| code[6:0] | input logic | the code, as D6 to D0 |
| outp, outn | output real | the output voltages, V |

Its two module parameters are `PARAMS`, the parameter file (also set by the plusarg `+paidac_params=FILE`), and
`STEP_S`, the interval at which the outputs are published between events (1 ps by default). At every rising clock
edge each bit that changed switches after its own rise or fall delay. Each output then relaxes exactly, as a
single pole, towards R I / (1 + R G), where I and G are the sum of the currents and conductances of the bits
steered to it, with a time constant that is a quadratic in the units conducting into it. At the switching instant,
each unit that moves adds a switching charge to the differential output: a direction-dependent part (steer_unit_vs,
its sign that of the move) and the bit's toggle cost (the same sign whichever way), which drives the outputs through
a decay of its own (toggle_tau_s).

The parameter file holds plain `name value` lines, written by the model bench at a corner into its run folder:

    signoff sim signoff/paidac.toml model --corner typical --out build/model_typical
    # parameters: build/model_typical/spec/model/typical/paidac.params

| parameter | unit | from |
|---|---|---|
| load_ohm | ohm | the loads at DC, with the switches' junction conductance beside them |
| tau_empty_s, tau_per_unit_s, tau_per_unit2_s | s | the settling of each output in the one-bit steps, fitted as a quadratic in its units |
| bitK_current_a, bitK_conductance_s | A, S | the array and bias at DC, bit K alone steered to an output held at 0 and 0.2 V |
| bitK_delay_rise_s, bitK_delay_fall_s | s | CLK edge to the crossing of bit K's switch-gate lines, the latch driving its drawn line |
| steer_unit_vs | V*s | the direction-dependent switching charge a unit, the same for every bit, from the one-bit steps |
| bitK_toggle_vs | V*s | bit K's toggle cost: the part of its switching charge a unit that is the same whichever way it moves |
| toggle_tau_s | s | the constant with which the toggle charge drives the outputs, fitted to the one-bit steps |

A missing, repeated, unknown or unparsed parameter stops the simulation with an error that names it. The model is
built by Verilator (`make model`: `verilator --binary --timing -Wall --sched-zero-delay`, version 5.046), and
`make model-test` runs its self-check. To instantiate it:

    paidac #(.PARAMS("paidac.params"), .STEP_S(10e-12)) dac (
        .clk(clk), .code(code), .outp(outp), .outn(outn));

At typical the model's SFDR is 0.38 dB above the transistors' at 7 in 128 (57.08 dB against 56.70 dB) and 3.6 dB
below them at 31 in 128 (51.48 dB against 55.11 dB). It does not carry the clock's feedthrough, which is the same at
every edge, or the bias kick after a full-scale step (at most 0.6e-4 of the unit current). Its 63-to-64 glitch is
smaller than the transistors' (1.32 against 2.50 pV*s at typical; section 7).

## 9. Layout and area

Only the unit array is drawn. It takes 39,478 um^2 with its dummy ring and the switch lines' spines (`make
layout`; 27,389 um^2 of it the 18 x 10 sites); the bias's decaps alone take 0.0147 mm^2 of cap_cmim, and the bias,
latches and loads are not drawn yet, so no total area is given.

![Drawn array](paidac_array_layout.png)
