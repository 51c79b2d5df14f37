* ==== function.sp: the whole DAC's codes, from power-up at slow_cold and from the operating point elsewhere ====
.include ../spice/paidac.spice
.include drivers.spice

* ---- Power-up where the start-up is shown ----------------------------------------------------------------------------
* slow_cold is the corner where the bias starts slowest (Paidac architecture, CI budget), and the only locked corner at
* 1.08 V, -40 C and the kit's rppd at its highest sheet resistance (res wcs): there the control block below sets
* powerup = 1 and reloads the deck, which ramps VDD and IREF from 0 and plays function_seq. The bias takes about 1 us
* after the ramp: VBP slews, undershoots while VBC's decap charges, comes within 1 mV of its final level at 1.17 us
* (typical) and 1.14 us (slow_cold), and moves 0.5 mV more until 1.5 us; function_seq is scored from 1.51 us. At every
* other corner the run starts from the operating point, with the bias settled, and plays function_op: four clocks of
* the sequence's last codes set the latches, and it is scored from 60 ns. Either way the deck writes the case it
* played into function_case.txt for the post.
.param  powerup  = 0
.param  ramp     = 0.2u
.param  scored   = {powerup ? 1.51u : 60n}
.param  stop     = {powerup ? 1.811u : 0.361u}
.csparam scored  = {scored}
.csparam stop    = {stop}
.csparam slow_res_supply = {vdd < 1.1 && rsh_rppd > 280}
.if (powerup)
.include ../tests/cases/function_seq.spice
.else
.include ../tests/cases/function_op.spice
.endif

* ---- Supplies and reference ------------------------------------------------------------------------------------------
VDD   vdd   0  PWL(0 {powerup ? 0 : vdd} {ramp} {vdd})
* The bench's reference (Paidac design review, R9): an ideal 16 uA with 10 MOhm and 0.2 pF across it.
IREF  iref  0  PWL(0 {powerup ? 0 : 16u} {ramp} 16u)
RREF  iref  0  10meg
CREF  iref  0  0.2p

* ---- Device under test -----------------------------------------------------------------------------------------------
XDUT   vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 outp outn  paidac
COUTP  outp  0  1p
COUTN  outn  0  1p

* ---- Analysis --------------------------------------------------------------------------------------------------------
.save v(outp) v(outn) v(clk) v(iref) v(xdut.xcore.vbp) i(VDD)
* Largest step 1 ns, as in the static bench: codes are read at the end of their period, where nothing moves.
.tran 10p {stop} 0 1n

* ---- Records ---------------------------------------------------------------------------------------------------------
* The post (measure/post_function.py) prints fs_diff_mv, code_error_lsb and vbp_drift_mv; the deck prints the IREF
* pin voltage, the reference's required compliance (R9). $temp is the temperature that the run's .temp line set.
.control
set wr_singlescale
set wr_vecnames
if $temp lt -30 & slow_res_supply
  alterparam powerup = 1
  reset
  echo "function_seq" > function_case.txt
else
  echo "function_op" > function_case.txt
end
run
meas tran iref_pin_v avg v(iref) from=$&scored to=$&stop
meas tran idd_avg avg i(VDD) from=$&scored to=$&stop
wrdata function.txt v(outp) v(outn) v(clk) v(xdut.xcore.vbp)
* ngspice's analysis time, which the post prints as cpu_s and cpu_s_per_period (CI's budget is CPU time)
rusage time > cpu.txt
.endc
.end
