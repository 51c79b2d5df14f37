* paidac_bias quick bench: the bias with a load that stands for the 127-unit array.
* Prints, as 'name = number' lines: vbp_v, vbc_v, iref_pin_v, unit_ua, cs_margin_mv, cc_margin_mv, bias_ua from the
* operating point; startup_us (VBP within 1 mV of its operating-point value, counted from the end of the VDD ramp),
* and from the same transient startup_vbc_us, startup_unit_us (unit current within 4 nA), and the full-scale step's
* tail_dip_mv, tail_rise_mv, kick_vbp_mv, kick_vbc_mv.
* Run in a folder that holds the xschem netlist paidac_bias.spice (.subckt/.ends lines uncommented) and the
* .spiceinit of the project; the .lib/.temp/.param lines below are the typical corner (edit them for the others).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.20
.include paidac_bias.spice
.options method=gear reltol=1e-4

* One unit cell as decided for Paidac: CS, cascode, two switches (drains on the outputs), body at VDD.
.subckt bench_unit VDD VBP VBC SWP SWN IOP ION
XCS a VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XCC tail VBC a VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XSP IOP SWP tail VDD sg13_lv_pmos w=4u l=0.3u ng=2 m=1
XSN ION SWN tail VDD sg13_lv_pmos w=4u l=0.3u ng=2 m=1
.ends

* Supplies: 0 to vdd in 1 us (the operating point takes the DC value). The bias has its own source so that its
* current (IREF included) is read apart from the load units'.
VDDB vddb 0 DC {vdd} PWL(0 0 1u {vdd})
VDDA vdda 0 DC {vdd} PWL(0 0 1u {vdd})
* The reference: ideal 16 uA sunk from the IREF pin, 10 MOhm and 0.2 pF across it, live from t = 0.
IREF iref 0 DC 16u
RIREF iref 0 10meg
CIREF iref 0 0.2p
XDUT vddb 0 iref vbp vbc paidac_bias

* The measured unit: IOP switch on (gate at VSS), ION switch off (gate at VDD), both drains held at 0.2 V.
XU1 vdda vbp vbc 0 vdda out1 out1 bench_unit
VO1 out1 0 0.2
* The other 126 units as one m=126 instance (their gate, drain and tail loads), steered to ION until 4 us, then a
* full-scale step to IOP: SWP falls in 100 ps, SWN rises 20 ps later in 100 ps (make before break, low crossing).
XUR vdda vbp vbc swp swn iop ion bench_unit m=126
VSWP swp 0 DC {vdd} PWL(0 0 1u {vdd} 4u {vdd} 4.0001u 0)
VSWN swn 0 DC 0 PWL(0 0 4.00002u 0 4.00012u {vdd})
* Output loads as the project's paidac_load (rppd 390 ohm) with 1 pF (cap_cmim 25.8 x 25.8 um) on each output.
XRLP iop 0 0 rppd w=4e-6 l=5.73e-6 m=1 b=0
XRLN ion 0 0 rppd w=4e-6 l=5.73e-6 m=1 b=0
XCLP iop 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCLN ion 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

.save v(vbp) v(vbc) v(iref) v(vdda) v(xu1.a) v(xu1.tail) v(xur.tail) i(vddb) i(vo1)
+ @n.xu1.xcs.nsg13_lv_pmos[vdss] @n.xu1.xcc.nsg13_lv_pmos[vdss]

.control
op
let vbp_op = v(vbp)
let vbc_op = v(vbc)
let iref_op = v(iref)
let unit_op = 1e6 * i(vo1)
let cs_m = 1e3 * (v(vdda) - v(xu1.a) - @n.xu1.xcs.nsg13_lv_pmos[vdss])
let cc_m = 1e3 * (v(xu1.a) - v(xu1.tail) - @n.xu1.xcc.nsg13_lv_pmos[vdss])
let bias_op = -1e6 * i(vddb)
let tail_op = v(xu1.tail)
echo "vbp_v = $&vbp_op"
echo "vbc_v = $&vbc_op"
echo "iref_pin_v = $&iref_op"
echo "unit_ua = $&unit_op"
echo "cs_margin_mv = $&cs_m"
echo "cc_margin_mv = $&cc_m"
echo "bias_ua = $&bias_op"
echo "tail_v = $&tail_op"
set vbpf = $&vbp_op
set vbcf = $&vbc_op
set iuf = $&unit_op

tran 0.5n 4.6u
* Start-up: the last time before the step (at 4 us) that VBP, VBC or the unit current is off its final value.
let t = time
let dp = abs(v(vbp) - $vbpf)
let dc = abs(v(vbc) - $vbcf)
let du = abs(1e6 * i(vo1) - $iuf)
let n = length(t)
let i = 0
let tp = 0
let tc = 0
let tu = 0
while i < n
  if t[i] < 3.99u
    if dp[i] > 1m
      let tp = t[i]
    end
    if dc[i] > 1m
      let tc = t[i]
    end
    if du[i] > 0.004
      let tu = t[i]
    end
  end
  let i = i + 1
end
let su = 1e6 * (tp - 1u)
let suc = 1e6 * (tc - 1u)
let suu = 1e6 * (tu - 1u)
echo "startup_us = $&su"
echo "startup_vbc_us = $&suc"
echo "startup_unit_us = $&suu"
* Settled before the step: VBP at 3.99 us against the operating point.
meas tran vbp_pre find v(vbp) at=3.99u
meas tran vbc_pre find v(vbc) at=3.99u
meas tran tail_pre find v(xur.tail) at=3.99u
let off = 1e3 * abs(vbp_pre - $vbpf)
echo "vbp_settle_offset_mv = $&off"
* Full-scale step at 4 us: largest move of VBP, VBC and of the switching units' tail.
meas tran vbp_hi max v(vbp) from=4u to=4.6u
meas tran vbp_lo min v(vbp) from=4u to=4.6u
meas tran vbc_hi max v(vbc) from=4u to=4.6u
meas tran vbc_lo min v(vbc) from=4u to=4.6u
meas tran tail_hi max v(xur.tail) from=4u to=4.6u
meas tran tail_lo min v(xur.tail) from=4u to=4.6u
let tdip = 1e3 * (tail_pre - tail_lo)
let trise = 1e3 * (tail_hi - tail_pre)
let kp = 1e3 * max(vbp_hi - vbp_pre, vbp_pre - vbp_lo)
let kc = 1e3 * max(vbc_hi - vbc_pre, vbc_pre - vbc_lo)
echo "tail_dip_mv = $&tdip"
echo "tail_rise_mv = $&trise"
echo "kick_vbp_mv = $&kp"
echo "kick_vbc_mv = $&kc"
.endc
.end
