# Paidac design failures

Short notes, newest last. Each says what failed, why, and what was done; an item still open says so. Every figure
is from a schematic simulation unless the note names the extracted array, by the bench named beside it: a block's
own bench in `benches/blocks/`, or a whole-DAC bench in `benches/`.

## xschem netlisted the array without its units (build)
The array's netlist held "paidac_unit IS MISSING" comment lines and no unit, and xschem still exited 0. Cause:
xschem looks for a child's symbol on its library path, which holds the kit's folders and not `xschem/`. Fix: the
Makefile's xschem command appends `xschem/` to `XSCHEM_LIBRARY_PATH`, and the rule fails when a netlist holds
"IS MISSING". A symbol whose pins are not `dir=inout`, against the schematic's `iopin` ports, made xschem exit 10
with no message while the array was drawn; the symbols' pins are all `inout`.

## The latch's parameters were lost on its .subckt line (build)
xschem writes no parameter on the top cell's `.subckt` line, so `paidac_latch NU=64` in the core stopped ngspice.
Fix: the Makefile appends the parameters of the symbol's template, with their defaults (`NU=1 NW=0`).

## A unit current source copied by a plain diode ran 2.2 to 3.5 % low (bias)
With its gate set by a plain diode-connected copy of the current source (drain at 0.52 to 0.61 V), a unit whose
current source sits at 0.24 to 0.30 V carried 3.86 to 3.91 uA, not 4 uA: the L = 2 um device's output slope over the
difference. That would have left the differential full scale at about 386 mV, at the edge of the 380 to 420 mV of
the function row. Fix: the bias's input diode is a replica of four whole units, current source and cascode, with the
same low-voltage cascode gate, so the replica's current source sees the unit's voltage: 4.01 uA a unit at typical
(the bias's bench).

## The IREF pin went to -160 V at power-up (bias)
With VDD at 0 and the bench's ideal 16 uA reference already live, nothing in the bias conducts and the ideal source
drove the IREF node to about -160 V across its 10 MOhm. A real reference would clamp somewhere too, and a circuit
that needs it never to happen is fragile. Fix: an NMOS with its gate and source at VSS on the IREF pin (M8), off in
operation (0.55 nA at slow_hot), which holds the pin near -0.5 V while VDD is down.

## Skew of 69 ps from a fixed part of the switch-gate lines (latch, core)
The drivers are scaled with their bit's load (NU unit drivers for NU units), but the estimated gate line has a fixed
10 fF (route and spine) besides 1 fF a unit; bit 0 (about 8 fF of unit load) then saw more than twice the load per
driver of bit 6, and bit 6 switched 69 ps from bit 0 at typical (the latch's bench), against 5 ps. Fix: a second
parameter, NW, adds the fixed line's worth of unit drivers (NW = 1.25 unit loads) to every bit: 1.0 ps at typical.
NW follows the wire estimate and is set again from the extracted lines.

## The switch tail dips 0.2 to 0.3 V at every transition (unit, latch)
With make before break (the gate turning on falls to VSS before the other rises), the new switch's channel charge
and gate overlap are drawn from the tail node of each switching unit (about 9 fF), which dips by 121 to 180 mV with
100 ps ramps (the unit's bench) and by 214 to 326 mV with the real drivers (the latch's bench). The rise that the
design review feared (R1) stays at 30 to 35 mV. What was tried, in the unit's bench only: crossings of 0.3 to 0.5 V
keep both rise and dip under 60 mV with 100 ps ramps, against R1's rule of at most 0.1 V; an added 20 fF from tail
to VDD cuts the dip at slow_cold to 47 mV.

In the whole DAC the dip was 158 mV at slow_hot and 221 mV at fast_cold (step bench), against the on-switch's
saturation margin of 184 and 221 mV there (margins bench): at fast_cold the dip took the whole margin, against the
plan's 50 mV to spare, and through the cascodes' gate overlap it kicked VBC by 1.7 to 2.9 mV, three to four times
what the current sources' gds / I of 0.16 to 0.24 /V allows. Fix: a tail capacitor in every unit, a PMOS of
W = 3 um, L = 2 um with its gate on the tail and its other terminals on VDD. Whole DAC, schematic, step bench: dip
35 mV at slow_cold and 33 mV at fast_cold, VBC kick 0.39 and 0.44 mV, glitch 1.20 and 1.25 pV*s, settling 4.49 and 3.77 ns
(the first cut: 1.21 to 1.72 pV*s and 3.35 to 4.35 ns over the corners). W = 2 um gave 43 to 46 mV and VBC kicks of 0.48 to 0.61 mV.

## Bench time: a 210 ns step run took 9.8 minutes (benches)
With `.tran 2p 210n 0 10p` and reltol 1e-4, ngspice took every 10 ps step and about 20 ms a time point for about
900 PSP devices. `.tran TSTEP TSTOP` with no TMAX caps the step at TSTEP too. What was tried (60 ns of the step bench,
same machine load): TMAX 10 ps 90 s; KLU 86 s; reltol 1e-3 86 s; TMAX 50 ps 31 s; TMAX 100 ps 26 s; TMAX 100 ps with
reltol 1e-3 16 s; TMAX 400 ps 24 s (fewer, harder points). Fix: benches that read codes at the end of periods or
resample at 390 ps take TMAX 200 ps and ngspice's reltol of 1e-3; the sfdr bench at typical gave 57.108 dB so and
57.091 dB with reltol 1e-4 (437 s against 823 s). The step bench keeps 10 ps for the glitch and the crossing.

## Every measure ran twice (benches)
A deck with `.meas` cards and a `.control` section that says `run` made ngspice in batch mode simulate twice, and
the second evaluation of a `.meas ... param=` failed. Fix: the decks measure in the control section (`meas`, `let`,
`echo`), and hold no `.meas` card.

## The rout bench read the bias's recovery, not the output resistance (benches)
A 20 mV step on IOP moves I(IOP) by about 1 nA at 19 MOhm. Stepped 150 ns after the clock edge, the figure rested on
the bias still recovering from the clocking's kick: a drift of a few uV on VBP moves the 127 units' current by tens
of nA, and with reltol 1e-5 the current even rose as IOP rose (509.169 to 509.194 uA). With reltol 1e-6 and abstol
1e-15 the deck once stopped with 'timestep too small' while clocking. Fix: IOP is held 2 us before the step (VBC's
decap settles with about 160 ns), the step goes 0.19 -> 0.21 -> 0.19 V and the post takes the mean of the two 0.19 V
plateaus, and prints their difference as drift_na (0.13 nA at slow_cold); reltol 1e-5, abstol 1e-14.

## The function bench's power-up was cut below the bias's start-up (benches)
The bias's own bench reaches VBP within 1 mV 0.19 us after its ramp, so the function bench was cut to ramps of
0.2 us and codes scored from 0.8 us. On the whole DAC it read 20.8 LSB of code error at typical (schematic): VBP,
loaded by the 127 current sources' gates and the latches' kicks, was still 132 mV (typical) and 178 mV (slow_cold)
from its final level at 0.8 us, and came within 1 mV only at 1.17 and 1.14 us. Fix: the codes are scored from the
edge at 1.51 us and the run ends at 1.81 us (from 2.34 us before).

## The drawn switch-gate lines carry five times the estimated wire (layout, latch)
The core's estimate was 0.1 fF/um, 11 to 74 fF a line. The extracted lines carry 49 to 674 fF of wire besides their
gates, about 0.5 fF/um, most of it sidewall to the neighbouring tracks and the VDD shield (Metal2 at its least
space under the Metal3 VDD plane), and a bit's SWP and SWN lines differ by up to 35 % (bit 0: 67 against 49 fF).
With one NW of 1.25 the drivers of bits 0 to 5 would have been far too weak against bit 6. Fix: each latch side is
sized from its own extracted line (NWP and NWN, 10 to 134 unit loads), the matched fanout NMAX is 210, and the
buffers B0 and B1 that feed it were widened to 8/4 and 33/16.5 um.

## VBP ran beside ION in the first drawn array (layout)
The first drawn array put each row's Metal4 VBP line 0.38 um from its ION line, with no shield: 160 fF between them
(extraction). A step from code 0 to 127 drops ION by 0.2 V and kicked VBP by 2.8 mV, against the budget of 0.5 mV;
VBP then took tens of ns to recover. On the extracted array the function bench read 0.646 LSB of code error at
typical (0.012 on the schematic), and the step bench's post refused its records because the output still drifted
0.16 LSB at the end of the hold. Fix: VDD lines on Metal4 on both sides of the VBP and VBC pair in every row; VBP now
couples 0.000 fF to ION and 0.030 fF to IOP, VBC 0.074 and 0.009 fF (`layout/coupling.py`).

## The drawn outputs were heavy and unlike (layout)
With the VBP shield beside ION, the extracted ION line carried 639 fF and IOP 427 fF, 178 fF of it between the two.
On the whole DAC (step bench, extracted array, typical) a full-scale step settled in 6.1 ns (4.4 ns on the
schematic) and the 63-to-64 glitch grew to 3.9 to 7.2 pV*s. Fix: IOP and ION are 0.2 um Metal5 lines over the
Metal3 VDD plane with a VDD line between them, and alternate rows swap them, so each sees the same neighbours:
253 and 249 fF, 3.2 fF between them. The plan's 200 fF a line is still missed: about 50 fF comes from inside the
cells (the tails and switch gates beside the drain columns) and about 100 fF from 1,280 um of line over the plane.

## The switch-gate tracks cross-talk with their neighbours (layout, latch)
With each latch side sized from its own extracted line, a 1-to-0 step of bits 0 to 5 still crossed 5 to 9 ps after
bit 6 at typical (11 to 16.5 ps at slow_hot; step bench, extracted array), while a 0-to-1 step was within 3.4 ps;
bit 5 alone moved by 6 ps with the direction in which bit 6 switched beside it. The packed Metal2 tracks couple
mostly to each other, so a line's load depends on its neighbours' edges. Fix: the SWP side of bits 0 to 5, whose
rising edge sets the crossing of a 1-to-0 step, is 35 % wider than its line asks (10 % gave 6.9 ps): skew 3.4 ps at
typical and 7.0 ps at slow_hot. Later the tracks were redrawn between VDD shields and the widening went (below).

## The 63-to-64 glitch is one-signed at the cold corners (whole DAC, extracted array)
On the extracted array the 63-to-64 glitch is 2.3 to 3.0 pV*s at typical, slow_hot and fast_cold, but 11.5 pV*s at
slow_cold and 21.9 pV*s at skewed_cold, almost all of it net area (step bench). The output overshoots by about
20 mV and decays over 3 ns while the tails recover: the tail of bit 0 dips 18 mV deeper than bit 6's at skewed_cold.
On the schematic array, with the same drivers, skewed_cold reads 2.36 pV*s. What was tried, widening the SWP side
of bits 0 to 5 (extracted array, skewed_cold): 0 %, 42.4 pV*s; 35 %, 21.9; 60 %, 13.7; 90 %, 4.8. Beyond 35 % the
skew leaves its budget at typical (5.3 ps at 90 %) and typical's glitch grows (3.8 pV*s), so 35 % is kept and the
stretch row stays open. The next step is to find what the extraction adds to the bit-0 side of the transition (the
tails' coupling to the switch gates and outputs inside the cell is the first suspect).
Later: the cause was the drawn switch lines themselves, coupled between bits and unlike within a pair; the array
was redrawn and the per-side widening went (the notes below, from "The first drawn array lost the schematic's
analog margin" on).

## The model bench's steps took 8 minutes (model bench)
The model bench's one-bit steps ran `.tran 2p 210n 0 10p`, as the step bench does, and took about 480 s at typical
on one core, against the plan's 5 minutes for the whole bench. With a largest step of 25 ps the same run took 236 s:
every bit's switch-gate crossing moved by the same 2.5 ps (so the skew by less than 1 ps) and each step's glitch
area by up to 3 pV*s, about 15 ps of delay in proportion to the step, the same for every bit. Fix: 25 ps. The whole
model bench now takes 325 s at typical on one core (`signoff sim signoff/paidac.toml model --corner typical`),
still over the 5 minutes by 25 s.

## The model lacked the transistors' third harmonic (model): open
With the output's time constant a straight line in the units conducting into the output, the model's SFDR at typical
was 57.04 dB against the transistors' 56.62 dB, but the transistors' record less the model's held a third harmonic
at -60.5 dBc (`measure/model_gap.py`, sfdr bench at typical on the extracted array against the model bench at
typical), against the plan's -67 dBc for all that the model leaves out (Paidac design review, R3). The fitted
constants grow faster than in proportion to the units (0.58 ns with none, 0.65 to 0.81 ns at 63 or 64, 0.86 to 0.97
ns at 127), and the straight line missed them by 60 ps rms. What was tried:
1. The clock's feedthrough read at an idle edge at code 127 besides the one at code 0, and taken from each step in
   proportion to the units that stay on OUTP: -60.5 dBc, no change.
2. A quadratic in the units, the glitch areas measured against it: -64.7 dBc with the 10 ps steps, -65.3 dBc with
   the bench as it stands (SFDR 56.46 dB against 56.62 dB). Kept.
3. A cubic (-64.3 dBc, the glitch areas measured against it), and separate straight lines for an output whose level
   rises and one whose level falls (-61.5 dBc, with the glitch areas of the single straight line), each tried on
   the model's equations in Python with the records of the 10 ps steps.
The rest is a spur at bin 51 (31.9 MHz) and the tone's own bin; it stays listed in `signoff/pending`
(`model_lack`).

## The model's 63-to-64 glitch is larger than the transistors' (model): open
The model adds each bit's glitch impulse, measured as that bit alone switches, at the bit's switching. At typical
it gives 6.16 pV*s (net -2.80) at 63 to 64 by the step bench's own measure, against 2.68 pV*s (net -1.73) on the
transistors. The impulses are mostly the switch gates' feedthrough, -1.5 pV*s a unit when a bit turns on into OUTP
and +1.33 when it turns off, each measured in its own code range (bits turn on at low codes and off at high codes in
the model bench's steps). At a major carry 64 units turn on while 63 turn off and the two nearly cancel, so what is
left is the difference of two large numbers measured apart. The model's spectrum is not moved by it at typical: its
analog spur, -58.7 dBc at bin 14, lies within 0.5 dB of the transistors' -58.2 dBc. Its glitch should not be read
as the transistors', and it stays listed in `signoff/pending` (`model_glitch`).

## An sfdr run outlived its 20 minutes under load (benches)
With ten whole-DAC runs at once on eight cores (a sign-off of the faults beside the frequency sweep's model
benches), the sfdr bench at slow_cold was still running at 20 minutes, the bench's time-out, and gave no figure. In
CI, eight at once, an sfdr run takes about 930 s, which left 29 % to spare. Fix: the whole-DAC benches (function,
static, sfdr, step) have 30 minutes.

## The first drawn array lost the schematic's analog margin (layout, latch)
The first drawn array met every row, but at skewed_cold its analog spur level was -49.5 dBc (about -80 dBc on the
first cut's schematic), the 63-to-64 glitch 21.9 pV*s and the 31-in-128 tone 42.4 dB (extracted array, sfdr and
step benches). Its extraction held 30 to 190 fF between the switch lines of different bits (592 fF in all), 29 to
44 % of each line coupled to its own partner, and SWP and SWN of one bit up to 35 % apart; the sfdr record's
residue followed the number of units that toggled, whatever their direction. Fix (Paidac architecture, "Switch
drive on drawn geometry"): the array was redrawn with each pair's tracks and spines between VDD shields and the
site grown to 15.85 um; the pair's lines are mirror images (0.70 % apart at most, bit 6) with 0.14 fF at most
between bits and 0.78 % of a line coupled to its partner (`layout/coupling.py`); each latch has one driver size for
both sides, from the mean of its two lines, and no dummy load.

## Each unit's SWP coupled twice as much as its SWN to their common TAIL (layout)
On the redrawn array the 63-to-64 glitch at typical was still 6.64 pV*s, net -5.43 (step bench, extracted array),
and the sfdr post's toggle cost was one-signed in every bit. In the extraction each unit's SWP drop coupled 0.22 fF
to its own TAIL against SWN's 0.11 fF: SWP's Metal1 drop passed beside the TAIL column. A unit that toggles moves
one gate up and one down, so the unlike couplings leave a charge on TAIL in the same sense whichever way the unit
switches, about -0.05 pV*s a unit. Fix: a VDD Metal1 shield between the TAIL column and the SWP drop in every unit
site, tied to the Metal2 VDD plane: 0.116 and 0.111 fF after; the glitch at typical became 4.01 pV*s (net -2.97)
with the same drivers.

## Bit 6's driver was clamped by its own sizing law (latch)
The latch sizes its stages by G = sqrt(R) (sqrt(LMAX) + sqrt(LMAX - L)) for a line of L unit loads, which holds
the delay equal only for L <= LMAX. The redrawn lines gave bit 6 L = 224 against LMAX = 205, so bit 6 got the
clamped G and came 5.4 ps late at typical (step bench, extracted array), a one-signed share of the glitch. Fix:
LMAX = 243 (bit 6 8 % below it, as before) and R = 0.035 between the 0.036 and 0.0345 tried on the latch fixture
(bits 0 to 3 up to 8.9 ps late at slow_cold, or 5.3 ps early at typical). With it the glitch at typical went from
4.01 to 2.48 pV*s, skew 3.3 ps at typical and 7.6 ps at slow_cold (step bench, extracted array).

## A falling SWN pushed its own held SWP below VSS (latch)
With the redrawn lines (0.8 % coupled within a pair) the held gate of a pair still went 74 mV below VSS at typical
(step bench, extracted array) against the 50 mV of the rail rule. The hold absorbs what the NOR's break input XB
couples into SWN only while SWP is still high, so XB has to fall before the make line. What was tried on the latch
fixture with the drawn pair coupling (bit 6's held line, typical): B2's NMOS 0.6, 0.9, 1.5 and 2.0 um a unit gave
87, 67, 56 and 56 mV below VSS; a stronger hold did not help. What is left is SWP's own fall, coupled into SWN once
the hold lets go. Fix: 1.5 um; with it and LMAX = 243 (the note above) the lines stay within 42.5 mV of the rails at
typical and 46.4 mV at slow_cold on the whole DAC (step bench, extracted array).

## The rout bench's DC attempt left the latches balanced (benches)
A DC operating point in place of the rout bench's plateaus (R23) was tried with the latches started by .nodeset:
the operating point settled with the slave latches balanced between their states (q = qb = 0.53 V at slow_cold),
both switch gates of every bit low. Fix: the transient stays, with 700 ns plateaus, about 10 of VBP's time
constants of 71 ns: 24.7 to 25.0 MOhm, against 4.9 MOhm read by the 200 ns plateaus.

## Two static runs that should agree started 36 uV apart (benches)
Two runs of the static bench whose netlists differed only by a zero-volt source in paidac_core started
differently: the operating point had left the latches balanced between their states, and the first readings were
36 uV (0.011 LSB) apart, decaying over about 80 ns (INL 0.089 and 0.081 LSB of one sample). Fix: .nodeset on
each latch's slave as a clocked 0 leaves it.

## The 63-to-64 glitch stays over 2 pV*s (whole DAC, extracted array): open
With the switch drive redone the glitch is 2.18 to 2.79 pV*s over the corners, net -1.45 to -1.82 (step bench, CI
run of commit 4723148), against the stretch row's 2 pV*s. Read from the step bench's record at typical: the bits'
switch-gate lines cross within 3.4 ps of one another (bits 0 to 3 first, bit 6 last), both tails dip alike (to 524.7
and 525.9 mV from 540.8 mV), and the output dips 3 mV below its starting level 0.6 ns after the edge and then
settles with the outputs' own pole. By the same measure a perfect DAC with the fitted 0.60 ns pole reads 0.94
pV*s (net -0.58), since the ideal step is placed at the last mid-level crossing; the full-scale step's net area,
-118.7 pV*s, less its single-pole part (a pole of 0.6 to 0.7 ns) leaves about -0.3 pV*s a unit of
direction-dependent feedthrough of the
switch gates' edges, and a 64-against-63 carry keeps one unit of it; the bits' toggle cost adds about -0.28 pV*s
(sfdr post) and the skew about -0.2. The three attempts of this round (mirror pairs, the TAIL shield, LMAX 243) are
above. What is left would need less feedthrough a unit: a smaller gate swing or a smaller switch, which changes the
unit or its drive and needs a design review row first. The row stays listed in `signoff/pending`.
