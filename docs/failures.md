# Paidac: design failures met, with cause and fix

Short notes, newest last. Each says what failed, why, and what was done; an item still open says so. Every figure
here is from a schematic simulation (no layout exists yet), by the bench named beside it: a block's own bench in
`benches/blocks/`, or a whole-DAC bench in `benches/`.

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
NW follows the wire estimate and must be set again from the extracted lines (second issue).

## The switch tail dips 0.2 to 0.3 V at every transition (unit, latch): open
With make before break (the gate turning on falls to VSS before the other rises), the new switch's channel charge
and gate overlap are drawn from the tail node of each switching unit (about 9 fF), which dips by 121 to 180 mV with
100 ps ramps (the unit's bench) and by 214 to 326 mV with the real drivers (the latch's bench). The rise that the
design review feared (R1) stays at 30 to 35 mV. A dip takes headroom from the switch, not from the current source
and cascode; its charge is code dependent and lands in the output as glitch. The architecture's budget of 60 mV
excursion is therefore missed. What was tried, in the unit's bench only: crossings of 0.3 to 0.5 V keep both rise and
dip under 60 mV with 100 ps ramps, against R1's rule of at most 0.1 V; an added 20 fF from tail to VDD cuts the dip
at slow_cold to 47 mV. Neither is in the design yet: the choice waits for the corners (second issue), where the SFDR
and glitch figures tell whether the dip costs anything.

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
