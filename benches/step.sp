* Paidac step bench: the whole DAC from its operating point; codes 0, 127, 0, 63, 64, each held three periods at
* 80 MS/s (Paidac architecture, "Benches and rows"). The post (measure/post_step.py) prints settle_ns (0 to 127 and
* 127 to 0, the worse, from the CLK pin's edge), glitch_pvs (63 to 64), crossing_v (the switch-gate lines' crossing,
* design review R1), tail_excursion_mv (a unit of bit 6 and the unit of bit 0) and bias_kick_mv (how far VBP and VBC
* move after the full-scale steps; the architecture's budget is 0.5 mV).
.include ../spice/paidac.spice
.include ../tests/cases/step.spice
.include drivers.spice

VDD vdd 0 {vdd}
* The bench's reference (Paidac design review R9): an ideal 16 uA sunk from IREF, with 10 MOhm and 0.2 pF across it.
IREF iref 0 16u
RREF iref 0 10meg
CREF iref 0 0.2p

XDUT vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 outp outn paidac
COUTP outp 0 1p
COUTN outn 0 1p

.save v(outp) v(outn) v(clk) v(iref)
+ v(xdut.xcore.swp0) v(xdut.xcore.swp1) v(xdut.xcore.swp2) v(xdut.xcore.swp3) v(xdut.xcore.swp4) v(xdut.xcore.swp5)
+ v(xdut.xcore.swp6) v(xdut.xcore.swn0) v(xdut.xcore.swn1) v(xdut.xcore.swn2) v(xdut.xcore.swn3) v(xdut.xcore.swn4)
+ v(xdut.xcore.swn5) v(xdut.xcore.swn6) v(xdut.xcore.xarray.xb6[0].tail) v(xdut.xcore.xarray.xb0.tail)
+ v(xdut.xcore.vbp) v(xdut.xcore.vbc)
.tran 2p 210n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
meas tran iref_pin_v avg v(iref) from=20n to=200n
wrdata step.txt v(outp) v(outn) v(clk)
+ v(xdut.xcore.swp0) v(xdut.xcore.swp1) v(xdut.xcore.swp2) v(xdut.xcore.swp3) v(xdut.xcore.swp4) v(xdut.xcore.swp5)
+ v(xdut.xcore.swp6) v(xdut.xcore.swn0) v(xdut.xcore.swn1) v(xdut.xcore.swn2) v(xdut.xcore.swn3) v(xdut.xcore.swn4)
+ v(xdut.xcore.swn5) v(xdut.xcore.swn6) v("xdut.xcore.xarray.xb6[0].tail") v(xdut.xcore.xarray.xb0.tail)
+ v(xdut.xcore.vbp) v(xdut.xcore.vbc)
.endc
.end
