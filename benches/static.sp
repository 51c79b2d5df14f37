* Paidac static bench: the whole DAC from its operating point, four clocks of code 0 to set the latches, then a
* 128-code ramp at 80 MS/s, each code read at the end of its period (Paidac architecture, "Benches and rows").
* The sign-off runs it on 8 fixed-seed mismatch samples at typical; every unit is a separate instance, so each draws
* its own mismatch. The post (measure/post_static.py) prints dnl_lsb and inl_lsb (endpoint fit, differential).
.include ../spice/paidac.spice
.include ../tests/cases/static_ramp.spice
.include drivers.spice

VDD vdd 0 {vdd}
* The bench's reference (Paidac design review R9): an ideal 16 uA sunk from IREF, with 10 MOhm and 0.2 pF across it.
IREF iref 0 16u
RREF iref 0 10meg
CREF iref 0 0.2p

XDUT vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 outp outn paidac
* Each latch's slave (q, qb) starts as a clocked 0 leaves it (CLK is low at the operating point, so the masters follow
* D): without these lines the operating point left the latches balanced between their states, and two runs whose
* netlists differed only by a zero-volt source in paidac_core started differently, their first readings 36 uV
* (0.011 LSB) apart, decaying over about 80 ns (INL 0.089 and 0.081 LSB of one sample).
.nodeset v(xdut.xcore.xl0.q)=0 v(xdut.xcore.xl0.qb)={vdd}
.nodeset v(xdut.xcore.xl1.q)=0 v(xdut.xcore.xl1.qb)={vdd}
.nodeset v(xdut.xcore.xl2.q)=0 v(xdut.xcore.xl2.qb)={vdd}
.nodeset v(xdut.xcore.xl3.q)=0 v(xdut.xcore.xl3.qb)={vdd}
.nodeset v(xdut.xcore.xl4.q)=0 v(xdut.xcore.xl4.qb)={vdd}
.nodeset v(xdut.xcore.xl5.q)=0 v(xdut.xcore.xl5.qb)={vdd}
.nodeset v(xdut.xcore.xl6.q)=0 v(xdut.xcore.xl6.qb)={vdd}
COUTP outp 0 1p
COUTN outn 0 1p

.save v(outp) v(outn) v(clk) v(iref)
* Largest step 1 ns: a period holds about 47 time points at its rising edge and 25 at its falling edge, where the
* latches and drivers switch and the step control takes steps of 10 to 20 ps, and about 57 more at the 200 ps cap
* where nothing moves; codes are read at the end of their period, where the output has settled.
.tran 10p 1.6725u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
meas tran iref_pin_v avg v(iref) from=0.1u to=1.6u
wrdata static.txt v(outp) v(outn) v(clk)
* ngspice's analysis time, which the post prints as cpu_s and cpu_s_per_period (CI's budget is CPU time)
rusage time > cpu.txt
.endc
.end
