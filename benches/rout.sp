* ==== rout.sp: output resistance of the conducting side, at DC ====
* paidac_core alone, so that the loads are not in parallel with the output measured. Only nets of paidac_core itself
* are probed, so the deck runs unchanged on the extracted array (Paidac design review, R11).
*
* A DC sweep (Paidac design review, R23): a transient's plateaus read VBP still settling, since IOP couples about
* 1.8 fF to VBP and VBP settles with a time constant of about 71 ns, which 200 ns plateaus read as 4.9 MOhm in place
* of the DC figure. Here code 127 is held by the latches themselves: CLK is low, so each master latch follows its D
* (all high) and each slave holds the state that the .nodeset lines below start it in (q high, qb low, as after a
* clocked 1); the post refuses the figure unless every switch gate sits within 50 mV of its rail.
.include ../spice/paidac_core.spice
.include drivers.spice

* ---- Levels of IOP ---------------------------------------------------------------------------------------------------
* IOP swept from low to high in one step, ION held at rest; the post takes the step from the recorded v(iop).
.param  low   = 0.19
.param  high  = 0.21
.param  rest  = 0.20

* ---- Supplies and reference ------------------------------------------------------------------------------------------
VDD   vdd   0  {vdd}
* The bench's reference (Paidac design review, R9): an ideal 16 uA with 10 MOhm and 0.2 pF across it.
IREF  iref  0  16u
RREF  iref  0  10meg
CREF  iref  0  0.2p

* ---- Clock and code --------------------------------------------------------------------------------------------------
VCLKSRC  clk_src  0  0
VD0SRC   d0_src   0  {vdd}
VD1SRC   d1_src   0  {vdd}
VD2SRC   d2_src   0  {vdd}
VD3SRC   d3_src   0  {vdd}
VD4SRC   d4_src   0  {vdd}
VD5SRC   d5_src   0  {vdd}
VD6SRC   d6_src   0  {vdd}
* Each latch's master (m, mb) and slave (q, qb) as a clocked 1 leaves them.
.nodeset v(xdut.xl0.q)={vdd} v(xdut.xl0.qb)=0
.nodeset v(xdut.xl1.q)={vdd} v(xdut.xl1.qb)=0
.nodeset v(xdut.xl2.q)={vdd} v(xdut.xl2.qb)=0
.nodeset v(xdut.xl3.q)={vdd} v(xdut.xl3.qb)=0
.nodeset v(xdut.xl4.q)={vdd} v(xdut.xl4.qb)=0
.nodeset v(xdut.xl5.q)={vdd} v(xdut.xl5.qb)=0
.nodeset v(xdut.xl6.q)={vdd} v(xdut.xl6.qb)=0

* ---- Device under test -----------------------------------------------------------------------------------------------
XDUT  vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 iop ion  paidac_core
VION  ion  0  {rest}
VIOP  iop  0  {low}

* ---- Analysis --------------------------------------------------------------------------------------------------------
* A 20 mV step moves I(IOP) by about 1 nA against 508 uA: the DC solution is taken far below that difference.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.dc VIOP {low} {high} {high - low}

* ---- Records ---------------------------------------------------------------------------------------------------------
* The post (measure/post_rout.py) reads I(IOP) at both levels and the switch gates from rout.txt.
.control
set wr_singlescale
set wr_vecnames
run
wrdata rout.txt v(iop) i(VIOP) v(iref)
+ v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6)
+ v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4) v(xdut.swn5) v(xdut.swn6)
let iref_pin = v(iref)[0]
echo "iref_pin_v = $&iref_pin"
.endc
.end
