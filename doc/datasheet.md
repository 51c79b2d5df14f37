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
| IREF pin voltage (compliance the reference must give) | 0.463 | 0.639 | 0.801 | V | slow_cold, typical, fast_cold; sfdr bench, extracted array |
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
[CI] the sign-off (`signoff run signoff/paidac.toml`) in the clean-clone CI runs named in the README, whose figures
have not changed since the circuit and layout were last changed; [M] the model bench at typical, in the CI run of
commit 752e035 and in `signoff sim signoff/paidac.toml model --corner typical` on the same circuit, with the same
figures; [S] `make sweep`; [L] `make linearity`; [T] `make sfdr31`.

| parameter | conditions | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| resolution | | | 7 | | bit | | |
| differential full scale (code 127 less code 0) | | 358.1 | 397.5 | 439.0 | mV | extracted array | CI, function bench |
| largest code error against the line through codes 0 and 127 | from power-up | | | 0.070 | LSB | extracted array | CI, function bench |
| \|DNL\| | typical, 8 mismatch samples | | | 0.099 | LSB | extracted array | CI, static bench |
| \|INL\| | typical, 8 mismatch samples | | | 0.089 | LSB | extracted array | CI, static bench |
| \|DNL\|, \|INL\| | typical, 100 mismatch samples at DC | | | 0.203, 0.135 | LSB | schematic | L |
| mean + 3 sigma of each sample's worst \|DNL\|, \|INL\| | typical, 100 samples | | 0.187, 0.121 | | LSB | schematic | L |
| unit current mismatch sigma(I)/I | typical, 100 samples | | 0.674 | | % | schematic | `make mismatch` |
| SFDR, DC to 40 MHz | 4.375 MHz tone (7 in 128) | 49.06 | 56.62 | | dB | extracted array | CI, sfdr bench |
| SFDR, DC to 40 MHz | 19.375 MHz tone (31 in 128), typical and slow_cold | 46.38 | 51.87 | | dB | extracted array | T |
| analog spur level | 7 in 128 | | -58.2 | -49.5 | dBc | extracted array | CI, sfdr bench |
| output resistance of the conducting side | all units to OUTP at 0.2 V, slow_cold | 4,894 | | | kOhm | extracted array | CI, rout bench |
| settling of a full-scale step to +-0.5 LSB, from the clock edge | | 5.08 | 5.41 | 6.21 | ns | extracted array | CI, step bench |
| glitch impulse, 63 to 64 | | 2.26 | 2.68 | 21.9 | pV*s | extracted array | CI, step bench |
| skew of bit 6 against bits 0 to 5 | | 2.4 | 3.4 | 7.3 | ps | extracted array | CI, step bench |
| switch-control crossing | | 0.029 | | 0.057 | V | extracted array | CI, step bench |
| latency, CLK edge to switch-control crossing | | | 0.45 | 0.71 | ns | extracted array | CI, step bench |
| supply power | full-scale 7-in-128 tone, 80 MS/s | 1.07 | 1.273 | 1.52 | mW | extracted array | CI, sfdr bench |
| bias start-up, VBP within 1 mV | slow_cold, from a 0.2 us ramp of VDD and IREF | | | 1.14 | us | schematic | function deck to 2.4 us |
| smallest Vds - Vdsat of current source, cascode and switch | code 127, outputs at 0.2 V, slow_cold and slow_hot | 58.9 | | | mV | extracted array | CI, margins bench |
| model SFDR | 7 in 128; typical, slow_cold, fast_cold | 54.87 | 56.46 | | dB | model | M, S |
| model SFDR | 31 in 128; typical, slow_cold, fast_cold | 51.82 | 53.18 | | dB | model | M, S |
| model SFDR less the transistors' | 7 in 128, typical | | -0.16 | | dB | model, extracted array | M and CI |
| model skew, largest delay of a bit against bit 0 | typical, slow_cold, fast_cold | 4.88 | 7.09 | 12.6 | ps | model (latches into their drawn lines) | M, S |

The glitch stretch row (2 pV*s) is missed at every corner, and its one-signed part at the cold corners is still open
(section 7). The supply power meets the specification's 2 mW, but not the plan's 1.1 mW. The model's skew meets its
8 ps at typical, where its row holds, but not at slow_cold, where bit 0's rising edge lags the others by up to 12.6
ps (one 4 uA unit, about 0.04 pV*s).

## 5. Typical performance curves

The curves below are drawn by `measure/plots.py` (`make plots`) from the runs named in each footnote.

The output spectrum of the 7-in-128 tone at typical shows the largest spur at 38.1 MHz, 56.6 dB below the tone. The
codes alone, held without any analog error, reach 57.12 dB.

![Output spectrum, 7-in-128 tone, typical](spectrum_7_128.png)

SFDR against the tone's frequency comes from the model at three corners (`make sweep`), with the transistors' points
at 7 and 31 in 128 beside it. Records of 128 periods hold every odd tone from 1 to 63 cycles, as the sfdr bench does;
records of 4096 periods, where no code repeats within the record, spread the quantisation error over many more bins
and read 1 to 3 dB higher. In the model the SFDR falls towards fs/2, to 45.0 dB at 39.4 MHz at typical and 44.9 dB
at fast_cold (128 periods), where the glitch impulses weigh most against the tone. The model is held to the
transistors only at typical (0.16 dB apart at 7 in 128, 1.31 dB at 31 in 128). Away from typical it reads 54.9 dB
against 53.3 dB at slow_cold and 55.4 dB against 55.7 dB at fast_cold (7 in 128), but 51.8 dB against 46.4 dB at
slow_cold with 31 in 128, so its figures away from typical are an estimate.

![SFDR against frequency](sfdr_frequency.png)

INL and DNL of every code over the 100 mismatch samples at typical, the worst sample and the envelope:

![INL and DNL](inl_dnl.png)

The full-scale step and the 63-to-64 transition at typical. The step first swings about 230 mV the wrong way for
half a nanosecond: the switch gates' edges couple into the outputs through the switches' gate-drain capacitance. It
is inside the settling time and repeats at every full-scale step.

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
grouped by bit, drawn as 18 x 10 sites of 9.6 x 11.05 um (27,268 um^2) with a dummy ring and a spare. The placement
is point-symmetric, so each bit's centroid is the array's centre (bit 0 half a site off). Switch-gate tracks run on
Metal2 under a Metal3 VDD plane, VBP and VBC on Metal4 between VDD lines, and OUTP and OUTN on Metal5 with a VDD
line between them, swapped from row to row.

### 6.3 Latch and driver (`paidac_latch`)

Each bit has a clock buffer, a master-slave latch, buffers whose load is matched across the bits by dummies, and a
cross-coupled NOR pair that drives the switch gates, so that a gate line rises only after its partner has fallen.
The output stage of each side is sized from the bit's units and its own drawn line, in unit loads of 4.55 fF, with
the matched load set above the largest of them (NMAX = 210).

| bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| units NU | 1 | 2 | 4 | 8 | 16 | 32 | 64 |
| SWP line NWP | 20.1 | 32.0 | 28.1 | 55.5 | 137.9 | 157.1 | 134.0 |
| SWN line NWN | 10.4 | 22.0 | 16.5 | 31.9 | 96.6 | 108.2 | 118.4 |

### 6.4 Loads (`paidac_load`)

Each output has one rppd resistor, W = 4 um, L = 5.75 um, about 390 ohm at typical.

## 7. Verification

Every row of the specification is held by `signoff run` in CI at the five corners (and 8 mismatch samples for
INL and DNL), on the extracted array, together with the array's own checks in `signoff/paidac_array.toml`: zero DRC
errors, an LVS match, its extraction and its output resistance. The project's own rows hold the saturation margin
at slow_cold and slow_hot, the analog spur level at every corner, and the model's skew at typical. Three planted
faults must each turn a passing check into a failing one in CI, and do:

| fault | slip | caught by |
|---|---|---|
| `fault_bias_margin` | the bias's triode device drawn at the cascode's length | `sat_margin`, margins bench |
| `fault_layout_cascode` | a unit's cascode gate left unconnected in the layout | lvs of the array |
| `fault_driver_unscaled` | bit 6's latch and driver left at bit 0's size | `model_skew`, model bench |

Each block's shortest bench was also run at the crossings of the specification's ranges (slow and cold, fast and
hot at low supply, passives against transistors); every block works at every crossing (`doc/crossings.md`, the
schematic). 100 mismatch samples of the array and bias at DC give no code over 0.5 LSB (section 4, [L]).

What is not met is listed in `signoff/pending`, which CI prints: the glitch stretch row; the track coupling and
output-line budgets of the drawn array; the driver delay, power and bias-kick budgets of the plan; what the model
lacks (a spur at -65.3 dBc in the transistors' record less the model's, against -67 dBc) and the model's own 63-to-64
glitch (6.16 pV*s against the transistors' 2.68); and the times of the model bench and of CI against the plan's.
The design failures met on the way, with their causes and fixes, are in `doc/failures.md`.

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
the bit's glitch impulse is added as a charge kick whose decay has that area.

The parameter file holds plain `name value` lines, written by the model bench at a corner into its run folder:

    signoff sim signoff/paidac.toml model --corner typical --out build/model_typical
    # parameters: build/model_typical/spec/model/typical/paidac.params

| parameter | unit | from |
|---|---|---|
| load_ohm | ohm | the loads at DC, with the switches' junction conductance beside them |
| tau_empty_s, tau_per_unit_s, tau_per_unit2_s | s | the settling of each output in the one-bit steps, fitted as a quadratic in its units |
| bitK_current_a, bitK_conductance_s | A, S | the array and bias at DC, bit K alone steered to an output held at 0 and 0.2 V |
| bitK_delay_rise_s, bitK_delay_fall_s | s | CLK edge to the crossing of bit K's switch-gate lines, the latch driving its drawn line |
| bitK_glitch_rise_vs, bitK_glitch_fall_vs | V*s | area of bit K's differential step less its single-pole shape |

A missing, repeated, unknown or unparsed parameter stops the simulation with an error that names it. The model is
built by Verilator (`make model`: `verilator --binary --timing -Wall --sched-zero-delay`, version 5.046), and
`make model-test` runs its self-check. To instantiate it:

    paidac #(.PARAMS("paidac.params"), .STEP_S(10e-12)) dac (
        .clk(clk), .code(code), .outp(outp), .outn(outn));

At typical the model's SFDR is 0.16 dB below the transistors' at 7 in 128 and 1.31 dB above them at 31 in 128 (model
53.18 dB, transistors 51.87 dB). It does not carry the clock's feedthrough, which is the same at every edge, or the
bias kick after a full-scale step (at most 1.7e-4 of the unit current). Its 63-to-64 glitch is larger than the
transistors' (section 7).

## 9. Layout and area

Only the unit array is drawn. It takes 27,268 um^2 with its dummy ring (`make layout`); the bias's decaps alone take
0.0147 mm^2 of cap_cmim, and the bias, latches and loads are not drawn yet, so no total area is given.

![Drawn array](paidac_array_layout.png)
