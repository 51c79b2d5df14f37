* paidac_array.sp: the 127 units at code 127 with their bias
* ----------------------------------------------------------------------------------------------------------------------

* ---- Supplies and reference -----------------------------------------------------------------------------------------
VDD   vdd  0 {vdd}
IREF  iref 0 16u
RIREF iref 0 10meg
CIREF iref 0 0.2p

* ---- Device under test ----------------------------------------------------------------------------------------------
XBIAS vdd 0 iref vbp vbc paidac_bias
XDUT  vdd 0 vbp vbc swp0 swp1 swp2 swp3 swp4 swp5 swp6 swn0 swn1 swn2 swn3 swn4 swn5 swn6 iop ion paidac_array

* ---- Code 127 -------------------------------------------------------------------------------------------------------
VSWP0 swp0 0 0
VSWP1 swp1 0 0
VSWP2 swp2 0 0
VSWP3 swp3 0 0
VSWP4 swp4 0 0
VSWP5 swp5 0 0
VSWP6 swp6 0 0
VSWN0 swn0 0 {vdd}
VSWN1 swn1 0 {vdd}
VSWN2 swn2 0 {vdd}
VSWN3 swn3 0 {vdd}
VSWN4 swn4 0 {vdd}
VSWN5 swn5 0 {vdd}
VSWN6 swn6 0 {vdd}
VIOP  iop  0 0.20
VION  ion  0 0.20
.csparam vddc = {vdd}

* ---- Measures -------------------------------------------------------------------------------------------------------
* Every analysis starts with no plot left, so a failed one leaves its figures empty, never stale.
.control
op
let i_iop_ua = 1e6 * i(viop)
let i_ion_ua = 1e6 * i(vion)
let unit_mean_ua = i_iop_ua / 127
let tail_v = v(xdut.xb0.tail)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let iref_pin_v = v(iref)
let cs_margin_mv = 1e3 * (v(vdd) - v(xdut.xb0.csd) - @n.xdut.xb0.xmcs.nsg13_lv_pmos[vdss])
let cc_margin_mv = 1e3 * (v(xdut.xb0.csd) - v(xdut.xb0.tail) - @n.xdut.xb0.xmcc.nsg13_lv_pmos[vdss])
let sw_margin_mv = 1e3 * (v(xdut.xb0.tail) - v(iop) - @n.xdut.xb0.xmsp.nsg13_lv_pmos[vdss])
echo i_iop_ua = $&i_iop_ua
echo i_ion_ua = $&i_ion_ua
echo unit_mean_ua = $&unit_mean_ua
echo tail_v = $&tail_v
echo vbp_v = $&vbp_v
echo vbc_v = $&vbc_v
echo iref_pin_v = $&iref_pin_v
echo cs_margin_mv = $&cs_margin_mv
echo cc_margin_mv = $&cc_margin_mv
echo sw_margin_mv = $&sw_margin_mv

* output resistance of IOP, DC step 0.19 -> 0.21 V
destroy all
dc viop 0.19 0.21 0.02
let rout_iop_kohm = 1e-3 * 0.02 / (i(viop)[0] - i(viop)[1])
echo rout_iop_kohm = $&rout_iop_kohm

* output capacitances at 10 MHz: IOP with every switch on, ION with every switch off
alter @viop[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let c_iop_ff = 1e15 * abs(imag(i(viop))) / (2 * pi * 1e7)
echo c_iop_ff = $&c_iop_ff
alter @viop[acmag] = 0
alter @vion[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let c_ion_ff = 1e15 * abs(imag(i(vion))) / (2 * pi * 1e7)
echo c_ion_ff = $&c_ion_ff
alter @vion[acmag] = 0

* switch-gate capacitance of each line at 10 MHz, one line excited at a time
foreach side swp swn
  foreach bit 0 1 2 3 4 5 6
    alter @v{$side}{$bit}[acmag] = 1
    destroy all
    ac lin 1 10meg 10meg
    let c = 1e15 * abs(imag(i(v{$side}{$bit}))) / (2 * pi * 1e7)
    echo c_{$side}_ff_{$bit} = $&c
    alter @v{$side}{$bit}[acmag] = 0
  end
end
.endc
.end
