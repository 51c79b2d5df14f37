* ==== step.sp: full-scale step, 63-to-64 glitch, switching of the tail ====
* ---------------------------------------------------------------------------------------------------------------------
* Codes 0, 127, 0, 63, 64, each held three periods at 80 MS/s (four for the last), from the operating point.

.include ../spice/paidac.spice
.include ../tests/cases/step.spice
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
* The two tails are labelled nets of the drawn array (a unit of bit 6 beside the unit of bit 0), named as its
* extraction names them: a --schematic run of this bench finds no such nets.
.save v(outp) v(outn) v(clk) v(iref) v(vdd) v(xdut.xcore.vbp) v(xdut.xcore.vbc)
+ v(xdut.xcore.swp0) v(xdut.xcore.swp1) v(xdut.xcore.swp2) v(xdut.xcore.swp3) v(xdut.xcore.swp4) v(xdut.xcore.swp5)
+ v(xdut.xcore.swp6) v(xdut.xcore.swn0) v(xdut.xcore.swn1) v(xdut.xcore.swn2) v(xdut.xcore.swn3) v(xdut.xcore.swn4)
+ v(xdut.xcore.swn5) v(xdut.xcore.swn6) v(xdut.xcore.xarray.xb6_0_tail) v(xdut.xcore.xarray.xb0_tail)
.tran 2p 210n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
meas tran iref_pin_v avg v(iref) from=20n to=200n

* ---- Record ---------------------------------------------------------------------------------------------------------
* v(vdd) goes with the switch-gate lines: the post reads each line's excursion beyond VSS and VDD against it.
let tail6 = v(xdut.xcore.xarray.xb6_0_tail)
let tail0 = v(xdut.xcore.xarray.xb0_tail)
let vbp = v(xdut.xcore.vbp)
let vbc = v(xdut.xcore.vbc)
wrdata step.txt v(outp) v(outn) v(clk)
+ v(xdut.xcore.swp0) v(xdut.xcore.swp1) v(xdut.xcore.swp2) v(xdut.xcore.swp3) v(xdut.xcore.swp4) v(xdut.xcore.swp5)
+ v(xdut.xcore.swp6) v(xdut.xcore.swn0) v(xdut.xcore.swn1) v(xdut.xcore.swn2) v(xdut.xcore.swn3) v(xdut.xcore.swn4)
+ v(xdut.xcore.swn5) v(xdut.xcore.swn6) tail6 tail0 vbp vbc v(vdd)
* ngspice's analysis time, which the post prints as cpu_s and cpu_s_per_period (CI's budget is CPU time)
rusage time > cpu.txt
.endc
.end
