* ==== function.sp: the whole DAC's codes from power-up ====
.include ../spice/paidac.spice
.include ../tests/cases/function_seq.spice
.include drivers.spice

* ---- Power-up --------------------------------------------------------------------------------------------------------
* The bias takes about 1 us after this ramp: VBP slews, undershoots while VBC's decap charges, comes within 1 mV of
* its final level at 1.17 us (typical) and 1.14 us (slow_cold), and moves 0.5 mV more until 1.5 us. The post scores
* 24 codes from the stimulus's scored edge at 1.51 us.
.param  ramp     = 0.2u
.param  stop     = 1.811u

* ---- Supplies and reference ------------------------------------------------------------------------------------------
VDD   vdd   0  PWL(0 0 {ramp} {vdd})
* The bench's reference (Paidac design review, R9): an ideal 16 uA with 10 MOhm and 0.2 pF across it.
IREF  iref  0  PWL(0 0 {ramp} 16u)
RREF  iref  0  10meg
CREF  iref  0  0.2p

* ---- Device under test -----------------------------------------------------------------------------------------------
XDUT   vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 outp outn  paidac
COUTP  outp  0  1p
COUTN  outn  0  1p

* ---- Analysis --------------------------------------------------------------------------------------------------------
.save v(outp) v(outn) v(clk) v(iref) v(xdut.xcore.vbp) i(VDD)
.tran 10p {stop} 0 200p

* ---- Records ---------------------------------------------------------------------------------------------------------
* The post (measure/post_function.py) prints fs_diff_mv, code_error_lsb and vbp_drift_mv; the deck prints the IREF
* pin voltage, the reference's required compliance (R9).
.control
set wr_singlescale
set wr_vecnames
run
meas tran iref_pin_v avg v(iref) from=1.51u to=1.81u
meas tran idd_avg avg i(VDD) from=1.51u to=1.81u
wrdata function.txt v(outp) v(outn) v(clk) v(xdut.xcore.vbp)
.endc
.end
