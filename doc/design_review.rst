.. ==== design_review.rst: findings of the design review and what covers them ====

Paidac design review
====================

The plan was reviewed twice by readers who had no part in it: once before any circuit (R1 to R10), and once with the
first cut and the drawn array's plan in hand (R11 to R18). The review of the first cut's own code and figures added C1
to C12, and the review of the drawn array and of the changed plan for its switch drive R19 to R31. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it. Severity is *high*
where a locked row or the sign-off itself would be wrong, *medium* where a budget of the plan or a figure's meaning
would be, and *low* for the record's form.

1. Findings on the plan
-----------------------

The table below holds the findings R1 to R18.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A switch-control crossing at 30 % of VDD turns both switches off; at slow_cold the tail climbs to about
       0.90 V and the current source and cascode leave saturation.
     - high
     - Each latch drives its switch pair through a cross-coupled NOR pair, so a gate line rises only after its
       partner has fallen (make before break); crossing at or below 0.1 V.
     - Step bench: ``crossing_v`` and ``tail_rise_mv`` at every corner; the latch's block bench holds
       ``crossing_v`` at the crossings of the ranges.
   * - R2
     - Spur sources budgeted one by one add past the total: five at -50 dBc in phase give 35 dB.
     - high
     - All analog spurs together stay below -48.4 dBc, each of five mechanisms below -62 dBc.
     - The sfdr bench holds SFDR at every corner and prints ``analog_spur_dbc`` (C9); the split into mechanisms
       is the model's.
   * - R3
     - A spur that the model leaves out breaks the 2 dB agreement at typical.
     - high
     - The model carries each bit's current, conductance, delay and switching charge (a direction-dependent part
       and the bit's toggle cost), and an output time constant quadratic in the units conducting into the output,
       all from block simulations at the corner.
     - Model bench in CI at typical: the goal ``model_sfdr_gap_db`` (model 57.08 dB against the transistors' 56.70
       dB in the CI run of commit 4723148). What the model lacks, the transistors' record less the model's
       (``measure/model_gap.py``), is -65.2 dBc against -67 dBc: open after three recorded attempts
       (``signoff/pending``, ``model_lack``).
   * - R4
     - Skew against glitch was reckoned single-ended: 20 ps of bit 6 gives 3.9 pV*s differential.
     - medium
     - Skew of bit 6 against bits 0 to 5 at most 5 ps at typical and 8 ps at any corner.
     - Step bench ``skew_ps`` and ``glitch_pvs`` at every corner; the latch's block bench ``skew_ps``; the
       model bench's ``model_skew`` row at typical (2.31 ps), with ``fault_driver_unscaled`` caught by it; its
       9.19 ps at slow_cold is listed in ``signoff/pending`` (``model_skew_corners``).
   * - R5
     - Bias start-up left out about 10 pF of current-source gates on VBP.
     - medium
     - Start-up budget 1.5 us; codes scored after the measured start-up with margin.
     - Function bench from a VDD and IREF ramp, ``vbp_drift_mv``; the bias's block bench ``startup_us`` at the
       crossings.
   * - R6
     - The CI time did not fit 30 minutes.
     - medium
     - ``.save`` only what a post reads, operating-point starts, one run table.
     - Bench times and the whole CI time are recorded in the README for the run named there; over 30 minutes, so
       listed in ``signoff/pending`` (``ci_time``, ``model_bench_time``).
   * - R7
     - The rout bench at DC read an undefined latch state with ION floating.
     - high
     - A transient clocks code 0, then 127, holds ION at 0.20 V and steps IOP; rout is printed only with every
       switch gate at its rail and I(IOP) at 508 uA within 5 %.
     - Rout bench and its post's checks, with tests of the post.
   * - R8
     - A current source in triode still gives rout well over 60 kOhm, so the bias fault would not be caught.
     - high
     - Project row ``sat_margin`` on the smallest Vds - Vdsat of every conducting device, at slow_cold and
       slow_hot.
     - Margins bench; fault ``fault_bias_margin`` fails ``spec:sat_margin``.
   * - R9
     - A cascoded NMOS reference sink runs out of compliance and hides the headroom shortfall.
     - high
     - The bench's reference is an ideal 16 uA with 10 MOhm and 0.2 pF across it; every bench prints
       ``iref_pin_v``.
     - Every whole-DAC bench.
   * - R10
     - The skewed process that lifts the crossing was only a recorded make target.
     - medium
     - Locked corner skewed_cold (sf, 1.08 V, -40 C).
     - Every every-corner row of ``signoff/paidac.toml``.
   * - R11
     - The extracted array renumbers devices and flattens inner nets, so device probes and deep net probes find
       nothing and the bias fault crashes instead of failing its row.
     - high
     - Margins from a command bench that finds each unit's devices by their nets in ``$SIGNOFF_NETLIST``;
       net probes written as the extracted netlist names them and tried on ``signoff extract`` first.
     - Margins bench (``measure/margins.py``, with tests of its netlist reader on a hierarchical and an
       extracted-style netlist); step bench on the extracted array in CI.
   * - R12
     - Unshielded switch-gate tracks couple about 110 fF to an output line; 2 fF of imbalance is the whole glitch
       row.
     - high
     - VDD shields between the switch-gate tracks and IOP, ION, VBP, VBC.
     - ``layout/coupling.py`` on the extracted array (README, Layout). The bias couplings are within 0.5 fF; the
       IOP-less-ION imbalance, about 0.06 fF a switch from inside the kit's device cell, reaches 4.2 fF on bit 6's
       lines and is listed in ``signoff/pending`` (``track_coupling``).
   * - R13
     - Capacitance-only extraction hides the switch lines' resistance: about 9 ps of skew in bit 6's tree.
     - medium
     - Line widths set so that each bit's Elmore delay spreads by at most 1 ps.
     - ``make layout`` prints each bit's line resistance, Elmore delay and their spread (0.646 ps).
   * - R14
     - The analog spur level failed on a perfect DAC with delay and a pole, and used the per-mechanism bound.
     - medium
     - Ideal codes through a fitted gain, offset, delay and pole before the subtraction; total at -48.4 dBc.
     - Tests of the fit on a perfect delayed and filtered DAC and on a planted distortion; project row
       ``analog_spur`` at every corner.
   * - R15
     - CI time with the extracted array, drc, lvs, pex and the faults: about 30 minutes before any margin.
     - medium
     - The function bench's quiet power-up cut to the measured start-up with margin; one extracted function run
       timed first.
     - CI time measured on a clean clone and recorded in the README; over 30 minutes, listed in
       ``signoff/pending`` (``ci_time``).
   * - R16
     - The 60 mV tail budget mixed the rise with the dip; the first cut dipped 162 to 222 mV.
     - medium
     - Rise at most 60 mV at slow_cold; the dip stays 50 mV inside the on-switch's Vds - Vdsat at each corner.
       The first cut's dip reached the on-switch's whole margin at fast_cold (221 mV against 221 mV), so each
       unit got a tail capacitor.
     - Step bench ``tail_rise_mv`` and ``tail_dip_mv`` at every corner beside the margins bench's
       ``sw_margin_mv``.
   * - R17
     - The latch's matched dummy load goes negative once the drawn lines set NW; a fractional multiplier is no
       drawable device.
     - medium
     - Multipliers became device widths, one finger a unit; each side was sized from its own extracted line
       (NWP, NWN) and a dummy load topped every bit up to NMAX = 210. Since the switch drive was redone (R20) both
       sides of a bit have one size, scaled stage by stage to the bit's line, with no dummy load.
     - The latch's block bench at typical and at the crossings; the step bench's ``skew_ps`` on the extracted
       array at every corner.
   * - R18
     - Ring dummies with an inner drain are unmatched devices in LVS; a shared switch drain shorts IOP to ION.
     - high
     - Every dummy device has every terminal on VDD; the switches share their source.
     - lvs of ``signoff/paidac_array.toml``; fault ``fault_layout_cascode`` fails lvs.

2. Findings on the first cut
----------------------------

The first cut's figures and code were read again before the corners were closed; the table below holds what was
found and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - ``sat_margin`` held only at slow_cold; the cascode's margin is least at slow_hot.
     - high
     - The row holds at slow_cold and slow_hot.
     - ``signoff/paidac.toml``, row ``sat_margin``.
   * - C2
     - Block benches named kit paths, were edited by hand for each corner, and held no limits.
     - medium
     - Block benches run through ``signoff sim`` with a configuration outside ``signoff/``, limits beside them,
       corner sets as make targets.
     - ``make block CELL=... CORNERS=...``; the crossings table.
   * - C3
     - An output still drifting at the window's end read as settled.
     - high
     - The settling post prints the drift over the window's last part and fails above a fraction of the band.
     - Tests of ``measure/settling.py``.
   * - C4
     - An output already at its final level at the clock edge scored 0 ns.
     - medium
     - Refused as an error.
     - Tests of ``measure/settling.py``.
   * - C5
     - The SFDR post took a record that was not coherent.
     - high
     - A tone that is not a whole number of cycles, or a clock period off its nominal, is refused.
     - Tests of ``measure/spectrum.py`` and the sfdr post.
   * - C6
     - The table reader took a truncated last line.
     - medium
     - Refused.
     - Tests of ``measure/records.py``.
   * - C7
     - The glitch impulse's definition was written in code only.
     - low
     - Defined once in the README, with the net area printed beside it.
     - Step bench ``glitch_net_pvs``.
   * - C8
     - The rout post's windows were constants apart from the deck; a bench printed figures before a failure that
       voided its run.
     - medium
     - Windows from the deck's own parameters; posts check everything before printing.
     - Tests of the rout post.
   * - C9
     - SFDR hides analog spurs below the codes' own ceiling of 57.1 dB.
     - high
     - The sfdr bench prints ``analog_spur_dbc``; a project row holds it at -48.4 dBc at every corner, tightened to -61
       dBc once the switch drive was redone (section 3).
     - ``signoff/paidac.toml``, row ``analog_spur``.
   * - C10
     - The VBC kick was held to a voltage budget that it does not act through.
     - medium
     - Judged by its effect on the unit current: kick times the current source's gds / I at most 1e-4.
     - Step bench ``vbc_kick_mv`` with the margins bench's ``cs_gds_per_i`` (README).
   * - C11
     - Project files named issues of the work.
     - low
     - They say what is not built yet without naming any.
     - ``signoff/pending``, README, this table.
   * - C12
     - Files lacked a common banner and section style.
     - low
     - Every file that this round touched carries one ruled banner and ruled section titles.
     - The first lines of every tracked source file, listed and read.

3. Findings on the drawn array
------------------------------

The drawn array met every row but lost the schematic's analog margin. Its extraction and waveforms were read at
skewed_cold, with experiments on copies of the extracted netlist (R19 to R26), and the changed plan for the switch
drive and the CI budget was read once more (R27 to R31). Figures below name their bench; *extracted array* is the
whole DAC with the array drawn and extracted, as every bench of the sign-off runs it. The CI figures are from the
clean-clone run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R19
     - Switch lines of different bits ran side by side at minimum space: 30 to 190 fF between them (592 fF in all);
       the 63-to-64 glitch was 21.9 pV*s at skewed_cold.
     - high
     - The array was redrawn: every bit's tracks run between VDD shields (Metal3 tracks under a Metal4 VDD plane,
       Metal1 drops to the gates under a Metal2 plane) and so do its spines beside the array (Metal5). Worst coupling between lines
       of different bits 0.138 fF (SWN5 to SWP6).
     - Row ``bit_coupling`` (<= 0.5 fF) of ``signoff/paidac_array.toml``, read from the extraction by the coupling
       bench; fault ``fault_layout_shield`` (one shield left out) fails it.
   * - R20
     - The two halves of each pair did not switch as mirror images: the sfdr residue followed the units toggled (-0.54
       to -0.18 pV*s a unit at skewed_cold); SWP and SWN differed by up to 35 % and the drivers were sized per side.
     - high
     - Mirror pairs (0.695 % apart at most, bit 6); one driver size a bit, from the mean of its two extracted lines,
       no widening and no dummy load; a VDD Metal1 shield between each unit's TAIL and its SWP drop, since SWP coupled
       0.22 fF to its own TAIL against SWN's 0.11 fF (Paidac design failures). Toggle cost at most 0.0447 pV*s a unit
       (slow_hot, bit 0) in the CI run, 0.0059 at typical; the analog spur -64.3 dBc (typical) to -66.7 dBc
       (slow_cold), -49.5 before at skewed_cold.
     - Row ``pair_mismatch`` (<= 2 %) of the coupling bench; row ``toggle_cost`` (<= 0.05 pV*s a unit, every bit,
       every corner) of the sfdr post.
   * - R21
     - A falling SWN drove its own on-gate 0.3 to 0.4 V below VSS (step bench, skewed_cold).
     - high
     - The pair's coupling is 0.781 % of its line (shield within the pair); B2's NMOS pulls the NOR's break input down
       before the make line (Paidac design failures). Rail excursion at most 46.3 mV (slow_cold) in the CI run, 40.4
       to 44.1 mV at the other corners.
     - Row ``rail_excursion`` (<= 50 mV below VSS or above VDD, every line, every corner) of the step bench; row
       ``pair_coupling`` (<= 4 %) of the coupling bench.
   * - R22
     - SFDR at higher tones and the model's agreement were judged only where they are easy: 42.4 dB at 31 in 128 on
       the extracted array at skewed_cold; the model 5.4 dB optimistic at 31 in 128 at slow_cold and never run at
       skewed_cold.
     - medium
     - ``make sfdr31`` runs the 31-in-128 tone on the transistors at every corner; ``make model-gap31`` sets the model
       against the transistors at 31 in 128 at slow_cold and skewed_cold, SFDR and analog spur.
     - Both runs, recorded in the README (runs outside CI): 55.11 to 55.96 dB at 31 in 128 over the five corners
       (42.4 before at skewed_cold); the model 2.1 to 3.6 dB pessimistic there, listed in ``signoff/pending``
       (``model_31_gap``).
   * - R23
     - The rout figure was the bias's recovery, not DC: 4.9 MOhm where 127 units give about 24 MOhm; IOP couples 1.8
       fF to VBP, which settles with 71 ns, and the 200 ns plateaus read VBP still settling.
     - medium
     - Plateaus of 700 ns, about 10 of VBP's time constants; a DC operating point with the latches set by .nodeset was
       tried and left the slave latches balanced (Paidac design failures). The CI run reads 24,950 kOhm at slow_cold,
       the array alone 26,772 kOhm.
     - Rout bench at slow_cold (row ``rout``) in CI.
   * - R24
     - CI's CPU time left no room on a smaller machine: 26 whole-DAC runs, 5.7 CPU-hours.
     - medium
     - Power-up only at slow_cold, where the start-up is shown (the other corners start from the operating point),
       four settling periods before the sfdr record, the function bench's largest step 1 ns. Every deck prints its CPU
       time; in the CI run of commit 4723148 the bench runs took 3.53 CPU-hours (README), within the 4 of the budget.
     - The CI run's bench CPU times, summed in the README; ``signoff/pending`` (``ci_time``).
   * - R25
     - The array's substrate ring had no port; only the sign-off's extraction tied it to ground.
     - medium
     - A labelled VSS port on the ring, in the array's schematic and symbol too; the core ties it.
     - lvs of ``signoff/paidac_array.toml``.
   * - R26
     - The crossings ran on the latch before its final sizing.
     - medium
     - Rerun on the latch as it ships, at the crossings and the locked corners.
     - ``doc/crossings.md`` (``make block CELL=paidac_latch``, not in CI).
   * - R27
     - The shields did not fit in the drawn track band (6.1 um of an 11.05 um site).
     - medium
     - Sites of 9.60 x 15.85 um; the layout script prints each row's band arithmetic (row 4, five bits, needs 10.85 of
       its 10.90 um). Array 0.0395 mm^2 with its spines and ring (the plan's estimate: about 0.037).
     - ``make layout`` prints the band table; drc of ``signoff/paidac_array.toml``.
   * - R28
     - A 10 % pair coupling could not keep the gates within 50 mV of the rails.
     - high
     - The pair's coupling is 0.781 % (a VDD shield between SWP and SWN); the driver's break input falls first.
     - As R21: rows ``pair_coupling`` and ``rail_excursion``, the latter at every corner with fast_cold and
       skewed_cold among them.
   * - R29
     - The toggle cost was to be read on the model bench at typical, where it is 2 to 6 times smaller than at
       skewed_cold and cannot see coupling between bits.
     - medium
     - Read in the sfdr post at every corner, as the direction-independent part of the residue, bit by bit, from the
       record the bench already makes.
     - Row ``toggle_cost``; the sfdr post prints ``toggle_cost_bit0_pvs`` to ``toggle_cost_bit6_pvs``.
   * - R30
     - 3 CPU-hours is out of reach with the listed levers; static's 8 samples are touched by none.
     - medium
     - No lever on static or sfdr worth about 1.3 CPU-hours has been found yet: the CI run took 3.53 CPU-hours, static
       36 % of it, against the aim of 3.
     - ``signoff/pending`` (``ci_time``).
   * - R31
     - The drawn bias's and loads' rows could not fail on a capacitance-only drawing, and a smaller decap breaks the
       kick budget.
     - medium
     - No fix yet: the bias and the loads are not drawn. Their rows (the VBC kick times gds / I after a full-scale
       step; the loads' strap and contact resistance from the GDS) come with their drawing, and the decaps stay at
       19.6 pF.
     - ``signoff/pending`` (``drawn_blocks``).
