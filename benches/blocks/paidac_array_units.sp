* paidac_array_units.sp: every unit's current, array and bias at DC
* ----------------------------------------------------------------------------------------------------------------------

* ---- Supplies and reference -----------------------------------------------------------------------------------------
VDD   vdd  0 {vdd}
IREF  iref 0 16u
RIREF iref 0 10meg
CIREF iref 0 0.2p

* ---- Device under test ----------------------------------------------------------------------------------------------
* Code 127: every SWP at VSS and every SWN at VDD, IOP and ION held at 0.20 V.
XBIAS vdd 0 iref vbp vbc paidac_bias
XDUT  vdd 0 vbp vbc 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd iop ion paidac_array
VIOP  iop 0 0.20
VION  ion 0 0.20

* ---- Measures -------------------------------------------------------------------------------------------------------
* units.txt holds each unit's current source drain current (bit, index, A); mismatch.py reads it.
.control
op
set numdgt = 10
let i_iop_ua = 1e6 * i(viop)
echo i_iop_ua = $&i_iop_ua
echo bit 0 > units.txt
show n.xdut.xb0.xmcs.nsg13_lv_pmos : ids >> units.txt
foreach bit 1 2 3 4 5 6
  let count = 2^$bit
  let index = 0
  while index < count
    echo bit $bit >> units.txt
    show n.xdut.xb{$bit}[$&index].xmcs.nsg13_lv_pmos : ids >> units.txt
    let index = index + 1
  end
end
.endc
.end
