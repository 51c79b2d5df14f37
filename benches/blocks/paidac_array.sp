* paidac_array quick bench: the 127-unit array (xschem/paidac_array.sch) at code 127, at one corner.
* Netlist first (the run folder holds paidac_array.spice, which carries paidac_unit, with .subckt/.ends uncommented):
*   cd xschem && xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
*     --tcl 'set undo_type memory' -o ../build/helper_array -N paidac_array.spice paidac_array.sch
*   cd ../build/helper_array && ngspice -b ../../benches/blocks/paidac_array.sp
* Typical corner as written. Other corners: replace mos_tt, the vdd/tc values and .temp.
* The array holds MOS devices only, so no resistor or capacitor corner library is loaded.
* Ideal sources stand in for the bias and the switch drivers (bench only):
*   VBP from four diode-connected copies of the CS (W=4u L=2u each, separate instances) fed by 16 uA;
*   VBC a fixed voltage, set by the control block so that the CS of unit XB0 has Vsd = vdss + 60 mV;
*   code 127: every SWPk at VSS, every SWNk at VDD; IOP and ION held at 0.20 V.
* Prints, as name = number: i_iop_ua, i_ion_ua, unit_mean_ua, tail_v, margins of XB0, rout_iop_kohm (DC, IOP
* 0.19 -> 0.21 V) and rout_iop_ac_kohm (1 kHz), c_iop_ff and c_ion_ff (10 MHz), and the gate capacitance of each
* SWPk (switches on, c_swp_on_ff_k) and SWNk (switches off, c_swn_off_ff_k) as seen by its driver (10 MHz).

.param vdd=1.20 tc=27
.csparam vddc={vdd} tcc={tc}
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include paidac_array.spice
* reltol 1e-4: with 1e-6 the 508-device operating point does not converge; at 1e-4 the DC rout step agrees
* with the 1 kHz small-signal figure within a few per cent.
.options method=gear reltol=1e-4 itl1=500

vdd vdd 0 {vdd}
xr1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xr2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xr3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xr4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
iref vbp 0 16u
vbc vbc 0 {vdd-0.80}
vswp0 swp0 0 0
vswp1 swp1 0 0
vswp2 swp2 0 0
vswp3 swp3 0 0
vswp4 swp4 0 0
vswp5 swp5 0 0
vswp6 swp6 0 0
vswn0 swn0 0 {vdd}
vswn1 swn1 0 {vdd}
vswn2 swn2 0 {vdd}
vswn3 swn3 0 {vdd}
vswn4 swn4 0 {vdd}
vswn5 swn5 0 {vdd}
vswn6 swn6 0 {vdd}
viop iop 0 0.20
vion ion 0 0.20
xdut vdd vbp vbc swp0 swp1 swp2 swp3 swp4 swp5 swp6 swn0 swn1 swn2 swn3 swn4 swn5 swn6 iop ion paidac_array

.control
* every analysis starts with no plot left: a failed one then leaves its figures empty, never stale
* ---- VBC: CS Vsd of unit XB0 = vdss + 60 mV ----
let vb = vddc - 0.80
set vbs = "$&vb"
repeat 8
  alter vbc dc = $vbs
  destroy all
  op
  let err = v(vdd) - v(xdut.xb0.csd) - @n.xdut.xb0.xmcs.nsg13_lv_pmos[vdss] - 0.06
  let vb = $vbs + err
  set vbs = "$&vb"
end
alter vbc dc = $vbs
destroy all
op
let i_iop_ua = 1e6 * i(viop)
let i_ion_ua = 1e6 * i(vion)
let unit_mean_ua = i_iop_ua / 127
let tail_v = v(xdut.xb0.tail)
let vbc_v = v(vbc)
let vdd_minus_vbc_mv = 1e3 * (v(vdd) - v(vbc))
let cs_margin_mv = 1e3 * (v(vdd) - v(xdut.xb0.csd) - @n.xdut.xb0.xmcs.nsg13_lv_pmos[vdss])
let cc_margin_mv = 1e3 * (v(xdut.xb0.csd) - v(xdut.xb0.tail) - @n.xdut.xb0.xmcc.nsg13_lv_pmos[vdss])
let sw_margin_mv = 1e3 * (v(xdut.xb0.tail) - v(iop) - @n.xdut.xb0.xmsp.nsg13_lv_pmos[vdss])
let idd_ua = -1e6 * i(vdd)
echo "i_iop_ua = $&i_iop_ua"
echo "i_ion_ua = $&i_ion_ua"
echo "unit_mean_ua = $&unit_mean_ua"
echo "idd_ua = $&idd_ua"
echo "tail_v = $&tail_v"
echo "vbc_v = $&vbc_v"
echo "vdd_minus_vbc_mv = $&vdd_minus_vbc_mv"
echo "cs_margin_mv = $&cs_margin_mv"
echo "cc_margin_mv = $&cc_margin_mv"
echo "sw_margin_mv = $&sw_margin_mv"

* ---- output resistance of IOP with all 127 units on it, DC step 0.19 -> 0.21 V ----
destroy all
dc viop 0.19 0.21 0.02
let rout_iop_kohm = 1e-3 * 0.02 / (i(viop)[0] - i(viop)[1])
echo "rout_iop_kohm = $&rout_iop_kohm"

* ---- small-signal capacitances: IOP (all switches on), ION (all off), at 10 MHz ----
alter @viop[acmag] = 1
destroy all
ac lin 1 1k 1k
let rout_iop_ac_kohm = 1e-3 / abs(real(i(viop)))
echo "rout_iop_ac_kohm = $&rout_iop_ac_kohm"
destroy all
ac lin 1 10meg 10meg
let c_iop_ff = 1e15 * abs(imag(i(viop))) / (2 * pi * 1e7)
echo "c_iop_ff = $&c_iop_ff"
alter @viop[acmag] = 0
alter @vion[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let c_ion_ff = 1e15 * abs(imag(i(vion))) / (2 * pi * 1e7)
echo "c_ion_ff = $&c_ion_ff"
alter @vion[acmag] = 0

* ---- gate capacitance of each switch-control line, 10 MHz ----
* All SWPk excited together (bits couple only through nodes held by ideal sources), then all SWNk.
alter @vswp0[acmag] = 1
alter @vswp1[acmag] = 1
alter @vswp2[acmag] = 1
alter @vswp3[acmag] = 1
alter @vswp4[acmag] = 1
alter @vswp5[acmag] = 1
alter @vswp6[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let k = 0
repeat 7
  set ks = "$&k"
  let c = 1e15 * abs(imag(i(vswp$ks))) / (2 * pi * 1e7)
  echo "c_swp_on_ff_$ks = $&c"
  let k = k + 1
end
alter @vswp0[acmag] = 0
alter @vswp1[acmag] = 0
alter @vswp2[acmag] = 0
alter @vswp3[acmag] = 0
alter @vswp4[acmag] = 0
alter @vswp5[acmag] = 0
alter @vswp6[acmag] = 0
alter @vswn0[acmag] = 1
alter @vswn1[acmag] = 1
alter @vswn2[acmag] = 1
alter @vswn3[acmag] = 1
alter @vswn4[acmag] = 1
alter @vswn5[acmag] = 1
alter @vswn6[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let k = 0
repeat 7
  set ks = "$&k"
  let c = 1e15 * abs(imag(i(vswn$ks))) / (2 * pi * 1e7)
  echo "c_swn_off_ff_$ks = $&c"
  let k = k + 1
end
.endc
.end
