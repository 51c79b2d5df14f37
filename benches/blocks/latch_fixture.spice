* ----------------------------------------------------------------------------------------------------------------------
* latch_fixture.spice
* Seven latches into their switch-gate lines
* ----------------------------------------------------------------------------------------------------------------------

* ---- Driver settings -------------------------------------------------------------------------------------------------
* nmax is the matched fanout of B1; nw<k> the fixed line load of bit k in units, for the estimated lines below
* (10 fF and 1 fF a unit); the drawn lines are heavier, and the core sizes each side from its extraction.
.param nmax = 70
.param nw0  = 2.2
.param nw1  = 2.2
.param nw2  = 2.2
.param nw3  = 2.2
.param nw4  = 2.2
.param nw5  = 2.2
.param nw6  = 2.2

* ---- Supplies --------------------------------------------------------------------------------------------------------
* The latches ramp up from 0 V in 2 ns, so power-up starts from every node at 0 V.
VDDL vddl 0 PWL(0 0 2n {vdd})
VLD  vld  0 {vdd}
VSD  sd   0 0.1
.include ../drivers.spice

* ---- Pin wires -------------------------------------------------------------------------------------------------------
XWCLK clk 0 cparasitic c=16f
XWD0  d0  0 cparasitic c=4f
XWD1  d1  0 cparasitic c=4f
XWD2  d2  0 cparasitic c=4f
XWD3  d3  0 cparasitic c=4f
XWD4  d4  0 cparasitic c=4f
XWD5  d5  0 cparasitic c=4f
XWD6  d6  0 cparasitic c=4f

* ---- Switch-gate load of one bit -------------------------------------------------------------------------------------
* NU unit switch pairs on a tail fed by 4 uA a unit, drains held at 0.1 V, and the wire of paidac_core's estimate
* (10 fF of route and spine, 1 fF of stub a unit). The copies are identical, so m = NU is exact at nominal.
.subckt swload swp swn vld sd NU=1
ITAIL vld  tail dc {4u*NU}
XSWP  sd   swp  tail vld sg13_lv_pmos w=4u l=0.3u ng=2 m={NU}
XSWN  sd   swn  tail vld sg13_lv_pmos w=4u l=0.3u ng=2 m={NU}
XWP   swp  0    cparasitic c={10f + NU*1f}
XWN   swn  0    cparasitic c={10f + NU*1f}
.ends swload

* ---- Devices under test ----------------------------------------------------------------------------------------------
XL0 vddl 0 clk d0 swp0 swn0 paidac_latch NU=1  NWP={nw0} NWN={nw0} NMAX={nmax}
XL1 vddl 0 clk d1 swp1 swn1 paidac_latch NU=2  NWP={nw1} NWN={nw1} NMAX={nmax}
XL2 vddl 0 clk d2 swp2 swn2 paidac_latch NU=4  NWP={nw2} NWN={nw2} NMAX={nmax}
XL3 vddl 0 clk d3 swp3 swn3 paidac_latch NU=8  NWP={nw3} NWN={nw3} NMAX={nmax}
XL4 vddl 0 clk d4 swp4 swn4 paidac_latch NU=16 NWP={nw4} NWN={nw4} NMAX={nmax}
XL5 vddl 0 clk d5 swp5 swn5 paidac_latch NU=32 NWP={nw5} NWN={nw5} NMAX={nmax}
XL6 vddl 0 clk d6 swp6 swn6 paidac_latch NU=64 NWP={nw6} NWN={nw6} NMAX={nmax}

XT0 swp0 swn0 vld sd swload NU=1
XT1 swp1 swn1 vld sd swload NU=2
XT2 swp2 swn2 vld sd swload NU=4
XT3 swp3 swn3 vld sd swload NU=8
XT4 swp4 swn4 vld sd swload NU=16
XT5 swp5 swn5 vld sd swload NU=32
XT6 swp6 swn6 vld sd swload NU=64
