* ==== paidac_core.spice: the Paidac DAC less its output loads ====
* ---------------------------------------------------------------------------------------------------------------------
* The array is drawn and extracted (capacitance only), so its own nets carry their extracted capacitance. The wires
* between the blocks are still estimates: the kit's cparasitic at 0.1 fF/um, on lengths of the floorplan (bias at
* the array's left end, the seven latches along its lower edge, the loads at its right end).

.subckt paidac_core VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 IOP ION

* ---- Bias -----------------------------------------------------------------------------------------------------------
xbias  VDD VSS IREF VBP VBC  paidac_bias

* ---- Latches and drivers --------------------------------------------------------------------------------------------
* NU: unit switch pairs of the bit. NWP, NWN: the wire of the bit's drawn SWP and SWN lines (extracted, less 1 fF a
* unit) in unit loads of 4.55 fF, so that every driver sees the same load per unit driver. NMAX: the matched buffers'
* load, above the largest NU + NWP over the bits. The SWP side of bits 0 to 5 is 35 % wider than its line asks: with
* the sides sized from their lines alone, a 1-to-0 step of bits 0 to 5 crossed 5 to 9 ps after bit 6 at typical and
* up to 16.5 ps at slow_hot, against 5 and 8 ps (step bench, extracted array); SWP rising sets that crossing.
xl0  VDD VSS CLK D0 SWP0 SWN0  paidac_latch  NU=1   NWP=20.1   NWN=10.4   NMAX=210
xl1  VDD VSS CLK D1 SWP1 SWN1  paidac_latch  NU=2   NWP=32.0   NWN=22.0   NMAX=210
xl2  VDD VSS CLK D2 SWP2 SWN2  paidac_latch  NU=4   NWP=28.1   NWN=16.5   NMAX=210
xl3  VDD VSS CLK D3 SWP3 SWN3  paidac_latch  NU=8   NWP=55.5   NWN=31.9   NMAX=210
xl4  VDD VSS CLK D4 SWP4 SWN4  paidac_latch  NU=16  NWP=137.9  NWN=96.6   NMAX=210
xl5  VDD VSS CLK D5 SWP5 SWN5  paidac_latch  NU=32  NWP=157.1  NWN=108.2  NMAX=210
xl6  VDD VSS CLK D6 SWP6 SWN6  paidac_latch  NU=64  NWP=134.0  NWN=118.4  NMAX=210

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
