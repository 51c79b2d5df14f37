* ==== model_steps.sp: one bit a step, for the model ====
* ---------------------------------------------------------------------------------------------------------------------
* The model bench (measure/model_bench.py) writes this deck into its run folder with the model header, the cells
* ($SIGNOFF_NETLIST) and the kit's standard cells.

.include ../spice/paidac.spice
.include ../tests/cases/model_steps.spice
.include drivers.spice

* ---- Supplies and reference -----------------------------------------------------------------------------------------
VDD   vdd   0  {vdd}
IREF  iref  0  16u
RREF  iref  0  10meg
CREF  iref  0  0.2p

* ---- Device under test ----------------------------------------------------------------------------------------------
XDUT   vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 outp outn  paidac
COUTP  outp  0  1p
COUTN  outn  0  1p

* ---- Analysis -------------------------------------------------------------------------------------------------------
* A 25 ps largest step halves the run against 10 ps (236 s against 480 s at typical); it moved every bit's crossing
* by the same 2.5 ps and each output step by about 15 ps, the same for every bit (Paidac design failures).
.save v(outp) v(outn) v(clk)
+ v(xdut.xcore.swp0) v(xdut.xcore.swp1) v(xdut.xcore.swp2) v(xdut.xcore.swp3) v(xdut.xcore.swp4) v(xdut.xcore.swp5)
+ v(xdut.xcore.swp6) v(xdut.xcore.swn0) v(xdut.xcore.swn1) v(xdut.xcore.swn2) v(xdut.xcore.swn3) v(xdut.xcore.swn4)
+ v(xdut.xcore.swn5) v(xdut.xcore.swn6)
.tran 2p 222.5n 0 25p

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_steps.txt v(outp) v(outn) v(clk)
+ v(xdut.xcore.swp0) v(xdut.xcore.swp1) v(xdut.xcore.swp2) v(xdut.xcore.swp3) v(xdut.xcore.swp4) v(xdut.xcore.swp5)
+ v(xdut.xcore.swp6) v(xdut.xcore.swn0) v(xdut.xcore.swn1) v(xdut.xcore.swn2) v(xdut.xcore.swn3) v(xdut.xcore.swn4)
+ v(xdut.xcore.swn5) v(xdut.xcore.swn6)
.endc
.end
