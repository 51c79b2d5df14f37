* ==== paidac_core.spice: the Paidac DAC less its output loads ====
* ---------------------------------------------------------------------------------------------------------------------
* The array is drawn and extracted (capacitance only), so its own nets carry their extracted capacitance. The wires
* between the blocks are still estimates: the kit's cparasitic at 0.1 fF/um, on lengths of the floorplan (bias at
* the array's left end, the seven latches along its lower edge, the loads at its right end).

.subckt paidac_core VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 IOP ION

* ---- Bias -----------------------------------------------------------------------------------------------------------
xbias  VDD VSS IREF VBP VBC  paidac_bias

* ---- Latches and drivers --------------------------------------------------------------------------------------------
* Each bit's switch line in fF, one number a bit for SWP and SWN alike (the drawn pairs are mirror images): the
* extracted capacitance of the line, wire only, since the switch gates are in the array's devices: the mean of SWP<k>
* and SWN<k> in the extraction of the redrawn array (layout/coupling.py; the two differ by at most 1.0 %, in bit 6).
.param cline0 = 109.0
.param cline1 = 159.4
.param cline2 = 152.1
.param cline3 = 286.3
.param cline4 = 637.6
.param cline5 = 734.3
.param cline6 = 866.9
* NU: unit switch pairs of the bit. NW: its line in unit loads of one switch gate (5.4 fF, typical). Each latch sizes
* its driver from NU + NW, the same on both sides, stage by stage (paidac_latch schematic): no dummy load.
* Vlatch carries the latches' current (drivers, latches and clock), so that the sfdr bench can split the power.
Vlatch  VDD VDDL 0
xl0  VDDL VSS CLK D0 SWP0 SWN0  paidac_latch  NU=1   NW={cline0/5.4}
xl1  VDDL VSS CLK D1 SWP1 SWN1  paidac_latch  NU=2   NW={cline1/5.4}
xl2  VDDL VSS CLK D2 SWP2 SWN2  paidac_latch  NU=4   NW={cline2/5.4}
xl3  VDDL VSS CLK D3 SWP3 SWN3  paidac_latch  NU=8   NW={cline3/5.4}
xl4  VDDL VSS CLK D4 SWP4 SWN4  paidac_latch  NU=16  NW={cline4/5.4}
xl5  VDDL VSS CLK D5 SWP5 SWN5  paidac_latch  NU=32  NW={cline5/5.4}
xl6  VDDL VSS CLK D6 SWP6 SWN6  paidac_latch  NU=64  NW={cline6/5.4}

* ---- Current-cell array ---------------------------------------------------------------------------------------------
xarray  VDD VSS VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 IOP ION  paidac_array

* ---- Estimated wires between blocks ---------------------------------------------------------------------------------
* CLK along the latch row, 160 um
xwclk  CLK   VSS  cparasitic  c=16f
* D<k> from its pin to its latch, 40 um each
xwd0   D0    VSS  cparasitic  c=4f
xwd1   D1    VSS  cparasitic  c=4f
xwd2   D2    VSS  cparasitic  c=4f
xwd3   D3    VSS  cparasitic  c=4f
xwd4   D4    VSS  cparasitic  c=4f
xwd5   D5    VSS  cparasitic  c=4f
xwd6   D6    VSS  cparasitic  c=4f
* switch-gate lines from each latch to the array's lower edge, 20 um
xwp0   SWP0  VSS  cparasitic  c=2f
xwn0   SWN0  VSS  cparasitic  c=2f
xwp1   SWP1  VSS  cparasitic  c=2f
xwn1   SWN1  VSS  cparasitic  c=2f
xwp2   SWP2  VSS  cparasitic  c=2f
xwn2   SWN2  VSS  cparasitic  c=2f
xwp3   SWP3  VSS  cparasitic  c=2f
xwn3   SWN3  VSS  cparasitic  c=2f
xwp4   SWP4  VSS  cparasitic  c=2f
xwn4   SWN4  VSS  cparasitic  c=2f
xwp5   SWP5  VSS  cparasitic  c=2f
xwn5   SWN5  VSS  cparasitic  c=2f
xwp6   SWP6  VSS  cparasitic  c=2f
xwn6   SWN6  VSS  cparasitic  c=2f
* outputs from the array's right edge to the loads, 50 um
xwiop  IOP   VSS  cparasitic  c=5f
xwion  ION   VSS  cparasitic  c=5f
* bias lines from the bias to the array's left edge, 20 um, over the VDD-tied n-well
xwvbp  VBP   VDD  cparasitic  c=2f
xwvbc  VBC   VDD  cparasitic  c=2f
.ends paidac_core
