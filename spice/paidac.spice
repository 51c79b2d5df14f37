* ==== paidac.spice: the whole Paidac DAC, core and loads ====
* ---------------------------------------------------------------------------------------------------------------------
.include paidac_core.spice

.subckt paidac VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 OUTP OUTN
xcore  VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 OUTP OUTN  paidac_core
xload  OUTP OUTN VSS  paidac_load
.ends paidac
