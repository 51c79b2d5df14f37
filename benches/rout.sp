* Paidac rout bench: the output resistance of the conducting side (Paidac architecture, "Benches and rows";
* design review R7, R8). paidac_core alone, so that the loads are not in parallel with the output measured.
* Code 0 is clocked in first (a defined latch state), then code 127 at the second edge; CLK then stays low. ION is
* held at 0.20 V. IOP is held at 0.19 V for 2 us, while the bias recovers from the clocking's kick (VBC's decap
* settles with a time constant of about 160 ns; a drift of a few uV on VBP moves I(IOP) by more than the 1 nA that the
* step does); then it steps to 0.21 V, back to 0.19 V (the mean of the two 0.19 V plateaus cancels a remaining linear
* drift), and ends at 0.20 V, where every unit's current source, cascode and conducting switch is asked for its Vds
* and Vdsat (PSP's vdss) into margins.txt. The post
* (measure/post_rout.py) prints rout_kohm only if every switch gate sits within 50 mV of its rail and I(IOP) is
* 508 uA +- 5 %, and prints the saturation margins.
.include ../spice/paidac_core.spice
.include drivers.spice

* Stimulus: rising CLK edges at 10 ns (code 0) and 22.5 ns (code 127), 50 ps edges; D changes at the falling edge
* between them (16.25 ns); CLK stays low after 28.75 ns.
VCLKSRC clk_src 0 PWL(0 0 9.975n 0 10.025n {vdd} 16.225n {vdd} 16.275n 0 22.475n 0 22.525n {vdd} 28.725n {vdd} 28.775n 0)
VD0SRC d0_src 0 PWL(0 0 16.225n 0 16.275n {vdd})
VD1SRC d1_src 0 PWL(0 0 16.225n 0 16.275n {vdd})
VD2SRC d2_src 0 PWL(0 0 16.225n 0 16.275n {vdd})
VD3SRC d3_src 0 PWL(0 0 16.225n 0 16.275n {vdd})
VD4SRC d4_src 0 PWL(0 0 16.225n 0 16.275n {vdd})
VD5SRC d5_src 0 PWL(0 0 16.225n 0 16.275n {vdd})
VD6SRC d6_src 0 PWL(0 0 16.225n 0 16.275n {vdd})

VDD vdd 0 {vdd}
* The bench's reference (Paidac design review R9): an ideal 16 uA sunk from IREF, with 10 MOhm and 0.2 pF across it.
IREF iref 0 16u
RREF iref 0 10meg
CREF iref 0 0.2p

XDUT vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 iop ion paidac_core
VION ion 0 0.2
VIOP iop 0 PWL(0 0.19 2.0u 0.19 2.05u 0.21 2.25u 0.21 2.3u 0.19 2.5u 0.19 2.55u 0.2 2.6u 0.2)

* A 20 mV step moves I(IOP) by about 1 nA against 508 uA: tight tolerances, so the plateaus are solved to far better
* than that difference (reltol 1e-6 and abstol 1e-15 gave 18.61 MOhm, 1e-6 and 1e-14 18.76, 1e-5 and 1e-14 18.66 at
* slow_cold; 1e-6 and 1e-15 once stopped with 'timestep too small' while clocking).
.options reltol=1e-5 abstol=1e-14 vntol=1e-9
.save i(VIOP) v(iref) v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4) v(xdut.swn5) v(xdut.swn6)
.tran 100p 2.6u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
meas tran iref_pin_v avg v(iref) from=1.9u to=2.0u
wrdata rout.txt i(VIOP) v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4) v(xdut.swn5) v(xdut.swn6)
show n.xdut.xarray.xb0.xmcs.nsg13_lv_pmos : vds vdss > margins.txt
show n.xdut.xarray.xb0.xmcc.nsg13_lv_pmos : vds vdss >> margins.txt
show n.xdut.xarray.xb0.xmsp.nsg13_lv_pmos : vds vdss >> margins.txt
let k = 0
while k < 2
  show n.xdut.xarray.xb1[$&k].xmcs.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb1[$&k].xmcc.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb1[$&k].xmsp.nsg13_lv_pmos : vds vdss >> margins.txt
  let k = k + 1
end
let k = 0
while k < 4
  show n.xdut.xarray.xb2[$&k].xmcs.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb2[$&k].xmcc.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb2[$&k].xmsp.nsg13_lv_pmos : vds vdss >> margins.txt
  let k = k + 1
end
let k = 0
while k < 8
  show n.xdut.xarray.xb3[$&k].xmcs.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb3[$&k].xmcc.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb3[$&k].xmsp.nsg13_lv_pmos : vds vdss >> margins.txt
  let k = k + 1
end
let k = 0
while k < 16
  show n.xdut.xarray.xb4[$&k].xmcs.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb4[$&k].xmcc.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb4[$&k].xmsp.nsg13_lv_pmos : vds vdss >> margins.txt
  let k = k + 1
end
let k = 0
while k < 32
  show n.xdut.xarray.xb5[$&k].xmcs.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb5[$&k].xmcc.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb5[$&k].xmsp.nsg13_lv_pmos : vds vdss >> margins.txt
  let k = k + 1
end
let k = 0
while k < 64
  show n.xdut.xarray.xb6[$&k].xmcs.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb6[$&k].xmcc.nsg13_lv_pmos : vds vdss >> margins.txt
  show n.xdut.xarray.xb6[$&k].xmsp.nsg13_lv_pmos : vds vdss >> margins.txt
  let k = k + 1
end
.endc
.end
