* paidac: the whole Paidac DAC, core and output loads (Paidac architecture, "Block diagram").
* Ports: VDD VSS IREF CLK D0..D6 OUTP OUTN. Each output swings 0 to 200 mV across its rppd load of 390 ohm
* (paidac_load, an xschem leaf cell); the bench puts 1 pF on each.
.include paidac_core.spice

.subckt paidac VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 OUTP OUTN
xcore VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 OUTP OUTN paidac_core
xload OUTP OUTN VSS paidac_load
.ends paidac
