* Paidac bench drivers, included by every deck that clocks the DAC (Paidac architecture, "Benches and rows").
* The stimulus (tests/cases/*.spice) gives ideal PWL sources clk_src and d0_src .. d6_src with 50 ps edges; kit
* standard-cell buffers on a bench supply at {vdd} drive the DAC's pins through their real output impedance and
* edges. The bench supply is apart from the DAC's VDD, so the drivers' power is not counted as the DAC's.
VDDB vddb 0 {vdd}
XBCLK clk clk_src vddb 0 sg13g2_buf_4
XBD0 d0 d0_src vddb 0 sg13g2_buf_2
XBD1 d1 d1_src vddb 0 sg13g2_buf_2
XBD2 d2 d2_src vddb 0 sg13g2_buf_2
XBD3 d3 d3_src vddb 0 sg13g2_buf_2
XBD4 d4 d4_src vddb 0 sg13g2_buf_2
XBD5 d5 d5_src vddb 0 sg13g2_buf_2
XBD6 d6 d6_src vddb 0 sg13g2_buf_2
