# Paidac: the design review's findings and what covers each

Each finding of the design review of the plan (Paidac design review, its table R1 to R10) with the bench, figure,
test or run that covers it now, or "open" with the part of the work that will. Figures quoted are in the README's
table of results, with the run that made them.

| id | finding (short) | covered by, now | status |
|---|---|---|---|
| R1 | A switch-control crossing at 30 % of VDD turns both PMOS switches off | `paidac_latch` drives each switch pair through a cross-coupled NOR pair, so that a gate line rises only after its partner has fallen (make before break). The step bench (`benches/step.sp`, `measure/post_step.py`) prints `crossing_v` (the highest crossing of any bit's SWP and SWN in the run) and `tail_rise_mv`, `tail_dip_mv`, `tail_excursion_mv` (a unit of bit 6 and the unit of bit 0) at every corner, because the settling row that it serves holds at every corner. The latch's own bench (`benches/blocks/paidac_latch.sp`) prints `crossing_v` at the five corners. | covered; the tail dip is over its budget (see the README) |
| R2 | The SFDR budget was per spur source; the sources add | The sfdr bench holds SFDR >= 45 dB at every corner on the whole DAC, all mechanisms together. The split into five mechanisms at <= -62 dBc each is not measured on its own. | covered as a total; the split is open (third issue: the model carries each mechanism) |
| R3 | The model leaves out spurs, breaking the 2 dB model goal | open: the model and its bench are the third issue; `signoff/pending` lists the goal and the model bench | open |
| R4 | Skew-to-glitch arithmetic was single-ended | The latch bench prints `skew_ps` (bit 6 against the other bits) at the five corners; the step bench prints `glitch_pvs` at 63 to 64 (stretch row `glitch`) | covered |
| R5 | Bias start-up left out the current sources' gate capacitance | The function bench starts from a VDD and IREF ramp, scores codes from 2 us on and prints `vbp_drift_mv`; the bias's bench (`benches/blocks/paidac_bias.sp`) prints `startup_us` at the five corners | covered |
| R6 | The CI time budget did not fit 30 minutes | Every deck `.save`s only what its post reads; every bench but function starts from its operating point. Each bench's time on one core is in the README, with what was tried where it is over 5 minutes | covered, with the benches' times recorded |
| R7 | The rout bench at DC measured an undefined latch state | `benches/rout.sp` clocks code 0 then code 127 into `paidac_core`, then holds CLK, ION at 0.20 V, IOP 0.19 -> 0.21 V; `measure/post_rout.py` prints `rout_kohm` only with every switch gate within 50 mV of its rail and I(IOP) = 508 uA +- 5 %, and fails otherwise | covered |
| R8 | The planned bias fault could not fail rout | The rout bench prints the smallest Vds - Vdsat of the current sources, cascodes and conducting switches (`cs_margin_mv`, `cc_margin_mv`, `sw_margin_mv`, `sat_margin_mv`); the project row `sat_margin` in `signoff/paidac.toml` holds `sat_margin_mv >= 0` at slow_cold. The bias fault that aims at it is the second issue's | covered; the fault is open (second issue) |
| R9 | A plain cascoded reference sink hides the headroom shortfall | Every deck's reference is an ideal 16 uA with 10 MOhm and 0.2 pF across it; every deck prints `iref_pin_v` | covered |
| R10 | The skewed corner was only a make target | `skewed_cold` (sf, 1.08 V, -40 C) is a locked corner: the function, sfdr and settling rows run there, and the step bench prints `crossing_v` there | covered |
