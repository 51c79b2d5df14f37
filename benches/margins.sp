* ==== margins.sp: saturation margins of every conducting current-cell device ====
* ---------------------------------------------------------------------------------------------------------------------
* The command bench (measure/margins.py) writes this deck into its run folder with the model header, the cells
* ($SIGNOFF_NETLIST), the kit's standard cells and, after `run`, one `show` a device that it found by its nets.

.include ../spice/paidac_core.spice
.include drivers.spice

* ---- Supplies and reference -----------------------------------------------------------------------------------------
VDD   vdd   0  {vdd}
IREF  iref  0  16u
RREF  iref  0  10meg
CREF  iref  0  0.2p

* ---- Device under test ----------------------------------------------------------------------------------------------
XDUT  vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 iop ion  paidac_core
VIOP  iop   0  0.2
VION  ion   0  0.2

* ---- Stimulus -------------------------------------------------------------------------------------------------------
* code 0 at 10 ns sets every latch, code 127 at 22.5 ns; CLK then stays low
.param t_data = 16.225n
VCLKSRC  clk_src 0  PWL(0 0 9.975n 0 10.025n {vdd} 16.225n {vdd} 16.275n 0 22.475n 0 22.525n {vdd} 28.725n {vdd} 28.775n 0)
VD0SRC   d0_src  0  PWL(0 0 {t_data} 0 {t_data + 50p} {vdd})
VD1SRC   d1_src  0  PWL(0 0 {t_data} 0 {t_data + 50p} {vdd})
VD2SRC   d2_src  0  PWL(0 0 {t_data} 0 {t_data + 50p} {vdd})
VD3SRC   d3_src  0  PWL(0 0 {t_data} 0 {t_data + 50p} {vdd})
VD4SRC   d4_src  0  PWL(0 0 {t_data} 0 {t_data + 50p} {vdd})
VD5SRC   d5_src  0  PWL(0 0 {t_data} 0 {t_data + 50p} {vdd})
VD6SRC   d6_src  0  PWL(0 0 {t_data} 0 {t_data + 50p} {vdd})

* ---- Analysis -------------------------------------------------------------------------------------------------------
* VBC's decap settles from the clocking's kick with a time constant of about 160 ns: 0.8 us leaves it within 0.1 mV.
.save i(VIOP) v(iref) v(xdut.swp0) v(xdut.swp6) v(xdut.swn0) v(xdut.swn6)
.tran 1n 0.8u 0 2n
