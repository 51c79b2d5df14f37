* ----------------------------------------------------------------------------------------------------------------------
* latch_fixture.spice
* Seven latches into their switch-gate lines
* ----------------------------------------------------------------------------------------------------------------------

* ---- Lines -----------------------------------------------------------------------------------------------------------
* cline<k>: bit k's switch line in fF, wire only, for SWP and SWN alike: the values of paidac_core (the redrawn
* array's extraction). Each latch gets NW = cline / 5.4 fF, its line in switch-gate loads.
.param cline0 = 109.0
.param cline1 = 159.4
.param cline2 = 152.1
.param cline3 = 286.3
.param cline4 = 637.6
.param cline5 = 734.3
.param cline6 = 866.9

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
* NU unit switch pairs on a tail fed by 4 uA a unit, drains held at 0.1 V, and the bit's line as one lumped wire
* capacitance on each side (the kit's cparasitic, so that the passives' corner moves it). The copies are identical,
* so m = NU is exact at nominal. An ideal tail current has no cascode's capacitance, so the tail here moves far more
* than in the array.
.subckt swload swp swn vld sd NU=1 CW=10f
ITAIL vld  tail dc {4u*NU}
XSWP  sd   swp  tail vld sg13_lv_pmos w=4u l=0.3u ng=2 m={NU}
XSWN  sd   swn  tail vld sg13_lv_pmos w=4u l=0.3u ng=2 m={NU}
XWP   swp  0    cparasitic c={CW}
XWN   swn  0    cparasitic c={CW}
.ends swload

* ---- Devices under test ----------------------------------------------------------------------------------------------
XL0 vddl 0 clk d0 swp0 swn0 paidac_latch NU=1  NW={cline0/5.4}
XL1 vddl 0 clk d1 swp1 swn1 paidac_latch NU=2  NW={cline1/5.4}
XL2 vddl 0 clk d2 swp2 swn2 paidac_latch NU=4  NW={cline2/5.4}
XL3 vddl 0 clk d3 swp3 swn3 paidac_latch NU=8  NW={cline3/5.4}
XL4 vddl 0 clk d4 swp4 swn4 paidac_latch NU=16 NW={cline4/5.4}
XL5 vddl 0 clk d5 swp5 swn5 paidac_latch NU=32 NW={cline5/5.4}
XL6 vddl 0 clk d6 swp6 swn6 paidac_latch NU=64 NW={cline6/5.4}

XT0 swp0 swn0 vld sd swload NU=1  CW={cline0*1f}
XT1 swp1 swn1 vld sd swload NU=2  CW={cline1*1f}
XT2 swp2 swn2 vld sd swload NU=4  CW={cline2*1f}
XT3 swp3 swn3 vld sd swload NU=8  CW={cline3*1f}
XT4 swp4 swn4 vld sd swload NU=16 CW={cline4*1f}
XT5 swp5 swn5 vld sd swload NU=32 CW={cline5*1f}
XT6 swp6 swn6 vld sd swload NU=64 CW={cline6*1f}
