.. ==== design_review.rst: findings of the design review and what covers them ====

Paidac design review
====================

The plan was reviewed twice by readers who had no part in it: once before any circuit (R1 to R10), and once with the
first cut and the drawn array's plan in hand (R11 to R18). The review of the first cut's own code and figures added
C1 to C12. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Severity is *high* where a locked row or the sign-off itself would be wrong, *medium* where a budget of
the plan or a figure's meaning would be, and *low* for the record's form.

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
     - The model carries each bit's current, conductance, delay and glitch impulse, and an output time constant
       quadratic in the units conducting into the output, all from block simulations at the corner.
     - Model bench in CI at typical: the goal ``model_sfdr_gap_db`` (model 56.46 dB against the transistors' 56.62
       dB). What the model lacks, the transistors' record less the model's (``measure/model_gap.py``), is -65.3
       dBc against -67 dBc: open after three recorded attempts (``signoff/pending``, ``model_lack``).
   * - R4
     - Skew against glitch was reckoned single-ended: 20 ps of bit 6 gives 3.9 pV*s differential.
     - medium
     - Skew of bit 6 against bits 0 to 5 at most 5 ps at typical and 8 ps at any corner.
     - Step bench ``skew_ps`` and ``glitch_pvs`` at every corner; the latch's block bench ``skew_ps``; the
       model bench's ``model_skew`` row at typical (7.09 ps), with ``fault_driver_unscaled`` caught by it; its
       12.6 ps at slow_cold is listed in ``signoff/pending`` (``model_skew_corners``).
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
     - Multipliers became device widths, one finger a unit; each side is sized from its own extracted line
       (NWP, NWN) and the dummy load tops every bit up to NMAX = 210.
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
     - The sfdr bench prints ``analog_spur_dbc``; a project row holds it at -48.4 dBc at every corner.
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
