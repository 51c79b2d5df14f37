* ==== twotone.sp: two-tone intermodulation of the whole DAC on transistors ====
* Two tones of about half full scale each, 9 and 11 cycles in 128 periods (5.625 and 6.875 MHz at 80 MS/s): IMD2 at
* 1.25 and 12.5 MHz, IMD3 at 4.375 and 8.125 MHz, all inside the transmit baseband. Too long for CI; it runs from its
* own configuration (benches/long.toml).
.include ../spice/paidac.spice
.include ../tests/cases/twotone.spice
.include drivers.spice

* ---- Supplies and reference ------------------------------------------------------------------------------------------
VDD   vdd   0  {vdd}
* The bench's reference (Paidac design review, R9): an ideal 16 uA with 10 MOhm and 0.2 pF across it.
IREF  iref  0  16u
RREF  iref  0  10meg
CREF  iref  0  0.2p

* ---- Device under test -----------------------------------------------------------------------------------------------
XDUT   vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 outp outn  paidac
COUTP  outp  0  1p
COUTN  outn  0  1p

* ---- Analysis --------------------------------------------------------------------------------------------------------
* 4 settling periods, 128 recorded (edges 4 to 132, 60 to 1660 ns), one spare, as the sfdr benches.
.save v(outp) v(outn) v(clk)
.tran 10p 1.6725u 0 200p

* ---- Records ---------------------------------------------------------------------------------------------------------
* The post (measure/post_twotone.py) resamples the differential output at 32 points a period and prints imd2_dbc,
* imd3_dbc, the tones' levels and sfdr_db (DC to 40 MHz), beside the same figures of the ideal codes.
.control
set wr_singlescale
set wr_vecnames
run
wrdata twotone.txt v(outp) v(outn) v(clk)
* ngspice's analysis time, which the post prints as cpu_s and cpu_s_per_period (CI's budget is CPU time)
rusage time > cpu.txt
.endc
.end
