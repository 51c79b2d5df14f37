* ==== rout.sp: output resistance of the conducting side ====
* paidac_core alone, so that the loads are not in parallel with the output measured. Only nets of paidac_core itself
* are probed, so the deck runs unchanged on the extracted array (Paidac design review, R11).
.include ../spice/paidac_core.spice
.include drivers.spice

* ---- Plateaus of IOP -------------------------------------------------------------------------------------------------
* IOP waits at 0.19 V while the bias recovers from the clocking's kick: VBC's decap settles with a time constant of
* about 160 ns, and a drift of a few uV on VBP moves I(IOP) by more than the 1 nA that the step does. The mean of the
* two 0.19 V plateaus cancels a remaining linear drift. Each plateau is judged over its last `window`.
* Each step of IOP couples about 1.8 fF into VBP, which settles with a time constant of about 71 ns: 200 ns plateaus
* read 4.9 MOhm, VBP still settling (Paidac design review, R23). 700 ns plateaus are about 10 time constants, and the
* window ends them.
* A DC sweep with the latches started by .nodeset was tried in place of the plateaus: the operating point settled with
* the slave latches balanced between their states (q = qb = 0.53 V at slow_cold), both switch gates of every bit low.
.param  hold     = 2u
.param  edge     = 50n
.param  plateau  = 700n
.param  window   = 100n
.param  low      = 0.19
.param  high     = 0.21
.param  rest     = 0.20
.csparam hold    = {hold}
.csparam edge    = {edge}
.csparam plateau = {plateau}
.csparam window  = {window}
.csparam low     = {low}
.csparam high    = {high}

* ---- Supplies and reference ------------------------------------------------------------------------------------------
VDD   vdd   0  {vdd}
* The bench's reference (Paidac design review, R9): an ideal 16 uA with 10 MOhm and 0.2 pF across it.
IREF  iref  0  16u
RREF  iref  0  10meg
CREF  iref  0  0.2p

* ---- Clock and code --------------------------------------------------------------------------------------------------
* Code 0 at the edge at 10 ns (a defined latch state), code 127 at 22.5 ns; D changes at the falling edge between;
* CLK stays low after 28.75 ns.
VCLKSRC  clk_src  0  PWL(0 0 9.975n 0 10.025n {vdd} 16.225n {vdd} 16.275n 0 22.475n 0 22.525n {vdd} 28.725n {vdd} 28.775n 0)
VD0SRC   d0_src   0  PWL(0 0 16.225n 0 16.275n {vdd})
VD1SRC   d1_src   0  PWL(0 0 16.225n 0 16.275n {vdd})
VD2SRC   d2_src   0  PWL(0 0 16.225n 0 16.275n {vdd})
VD3SRC   d3_src   0  PWL(0 0 16.225n 0 16.275n {vdd})
VD4SRC   d4_src   0  PWL(0 0 16.225n 0 16.275n {vdd})
VD5SRC   d5_src   0  PWL(0 0 16.225n 0 16.275n {vdd})
VD6SRC   d6_src   0  PWL(0 0 16.225n 0 16.275n {vdd})

* ---- Device under test -----------------------------------------------------------------------------------------------
XDUT  vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 iop ion  paidac_core
VION  ion  0  {rest}
VIOP  iop  0  PWL(0 {low} {hold} {low} {hold+edge} {high} {hold+edge+plateau} {high} {hold+2*edge+plateau} {low}
+                 {hold+2*edge+2*plateau} {low} {hold+3*edge+2*plateau} {rest} {hold+4*edge+2*plateau} {rest})

* ---- Analysis --------------------------------------------------------------------------------------------------------
* A 20 mV step moves I(IOP) by about 1 nA against 508 uA, so the plateaus are solved to far better than that
* difference (reltol 1e-6 and abstol 1e-15 gave 18.61 MOhm, 1e-6 and 1e-14 18.76, 1e-5 and 1e-14 18.66 at slow_cold;
* 1e-6 and 1e-15 once stopped with 'timestep too small' while clocking).
.options reltol=1e-5 abstol=1e-14 vntol=1e-9
.save i(VIOP) v(iref)
+     v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6)
+     v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4) v(xdut.swn5) v(xdut.swn6)
.tran 100p {hold+4*edge+2*plateau} 0 2n

* ---- Records ---------------------------------------------------------------------------------------------------------
* The post (measure/post_rout.py) reads the plateaus' windows and IOP's two levels from rout_windows.txt, so they are
* set here alone.
.control
set wr_singlescale
set wr_vecnames
run
wrdata rout.txt i(VIOP)
+ v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6)
+ v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4) v(xdut.swn5) v(xdut.swn6)
let before_end  = hold
let high_end    = hold + edge + plateau
let after_end   = hold + 2 * edge + 2 * plateau
let before_from = before_end - window
let high_from   = high_end - window
let after_from  = after_end - window
meas tran iref_pin_v avg v(iref) from=$&before_from to=$&before_end
echo "before $&before_from $&before_end" > rout_windows.txt
echo "high $&high_from $&high_end" >> rout_windows.txt
echo "after $&after_from $&after_end" >> rout_windows.txt
echo "levels $&low $&high" >> rout_windows.txt
.endc
.end
