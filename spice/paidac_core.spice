* paidac_core: the Paidac DAC less its output loads (Paidac architecture, "Block diagram").
* Hand-written SPICE level above the leaf cells, which are xschem schematics (xschem/*.sch) that the sign-off
* supplies: paidac_bias, paidac_latch, paidac_array (with its paidac_unit children). The rout bench uses this level
* alone, so that the loads are not in parallel with the output it measures.
*
* Ports: VDD VSS IREF CLK D0..D6 IOP ION. D<k> = 1 steers the 2^k units of bit k to IOP; codes are taken on the
* rising edge of CLK.
*
* Estimated wire loads, until the array is drawn and extracted: the kit's cparasitic capacitor, from each net to
* VSS, at 0.1 fF per um (a minimum-width Metal2 or Metal3 line over field oxide with neighbours on both sides; an
* estimate, not an extraction), on lengths taken from the planned floorplan: a 16 x 8 array of unit sites of about
* 9 x 9.5 um (about 150 x 80 um with its dummy ring), the seven latches in a row along its lower long edge, the bias
* at its left end, the loads beside the outputs at its right end. Nets inside a unit (tail, source-cascode node) are
* a few um long, under 1 fF, and are left to the devices' own junction and overlap capacitance.

.subckt paidac_core VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 IOP ION
xbias VDD VSS IREF VBP VBC paidac_bias

* One synchronous latch and driver per bit. NU is the number of unit switch pairs that the bit drives; the driver's
* last stages are NU + NW unit drivers. NW stands for the fixed part of every switch-gate line below (the 100 um of
* route and spine, 10 fF, the same for all bits) in units of one unit's load (a switch gate of about 7 fF and its
* 1 fF stub), so that every bit's driver sees the same load per unit driver and the bits switch together: NW = 1.25
* (the latch's bench: skew of bit 6 against bit 0 at typical 69 ps with NW = 0, 7.5 ps at 1.0, 1.0 ps at 1.25,
* 4.2 ps at 1.5). A fractional NW is a width, not a count: the drawn driver widens its devices by (NU + NW) / NU.
* NW follows the wire estimate and is set again from the extracted lines.
xl0 VDD VSS CLK D0 SWP0 SWN0 paidac_latch NU=1 NW=1.25
xl1 VDD VSS CLK D1 SWP1 SWN1 paidac_latch NU=2 NW=1.25
xl2 VDD VSS CLK D2 SWP2 SWN2 paidac_latch NU=4 NW=1.25
xl3 VDD VSS CLK D3 SWP3 SWN3 paidac_latch NU=8 NW=1.25
xl4 VDD VSS CLK D4 SWP4 SWN4 paidac_latch NU=16 NW=1.25
xl5 VDD VSS CLK D5 SWP5 SWN5 paidac_latch NU=32 NW=1.25
xl6 VDD VSS CLK D6 SWP6 SWN6 paidac_latch NU=64 NW=1.25

xarray VDD VBP VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 IOP ION paidac_array

* Wire loads (net, length, 0.1 fF/um).
* CLK: pin to the seven latches along the array's edge, 160 um.
xwclk CLK VSS cparasitic c=16f
* D<k>: pin to its latch, 40 um each.
xwd0 D0 VSS cparasitic c=4f
xwd1 D1 VSS cparasitic c=4f
xwd2 D2 VSS cparasitic c=4f
xwd3 D3 VSS cparasitic c=4f
xwd4 D4 VSS cparasitic c=4f
xwd5 D5 VSS cparasitic c=4f
xwd6 D6 VSS cparasitic c=4f
* Switch-gate lines: latch to array 20 um, a spine over the array's height 80 um, 10 um of stub for each unit of the
* bit: (100 + 2^k x 10) um.
xwp0 SWP0 VSS cparasitic c=11f
xwn0 SWN0 VSS cparasitic c=11f
xwp1 SWP1 VSS cparasitic c=12f
xwn1 SWN1 VSS cparasitic c=12f
xwp2 SWP2 VSS cparasitic c=14f
xwn2 SWN2 VSS cparasitic c=14f
xwp3 SWP3 VSS cparasitic c=18f
xwn3 SWN3 VSS cparasitic c=18f
xwp4 SWP4 VSS cparasitic c=26f
xwn4 SWN4 VSS cparasitic c=26f
xwp5 SWP5 VSS cparasitic c=42f
xwn5 SWN5 VSS cparasitic c=42f
xwp6 SWP6 VSS cparasitic c=74f
xwn6 SWN6 VSS cparasitic c=74f
* Outputs: a line along each of the 8 unit rows (8 x 150 um), a spine of 80 um, 50 um to the load: 1330 um.
xwiop IOP VSS cparasitic c=133f
xwion ION VSS cparasitic c=133f
* Bias lines: over every row to every unit (8 x 150 um + 80 um), mostly over the array's VDD-tied n-well: to VDD.
xwvbp VBP VDD cparasitic c=128f
xwvbc VBC VDD cparasitic c=128f
.ends paidac_core
