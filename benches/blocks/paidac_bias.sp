* paidac_bias.sp: bias start-up, operating point and full-scale kick
* ----------------------------------------------------------------------------------------------------------------------

* ---- Supplies and reference -----------------------------------------------------------------------------------------
* Both supplies ramp from 0 to vdd in 1 us; the bias has its own, so that its current is read apart from the units'.
VDDB  vddb 0 DC {vdd} PWL(0 0 1u {vdd})
VDDA  vdda 0 DC {vdd} PWL(0 0 1u {vdd})
IREF  iref 0 DC 16u
RIREF iref 0 10meg
CIREF iref 0 0.2p

* ---- Device under test ----------------------------------------------------------------------------------------------
XDUT vddb 0 iref vbp vbc paidac_bias

* ---- Load: the 127 units --------------------------------------------------------------------------------------------
* The measured unit: a copy of paidac_unit's devices, IOP switch on, both drains at 0.2 V.
.subckt bench_unit VDD VBP VBC SWP SWN IOP ION
XMCS csd  VBP VDD  VDD sg13_lv_pmos w=4u l=2u   ng=1 m=1
XMCC tail VBC csd  VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMSP IOP  SWP tail VDD sg13_lv_pmos w=4u l=0.3u ng=2 m=1
XMSN ION  SWN tail VDD sg13_lv_pmos w=4u l=0.3u ng=2 m=1
.ends bench_unit
XU1 vdda vbp vbc 0 vdda out1 out1 bench_unit
VO1 out1 0 0.2

* The other 126 units as kit devices with m = 126, steered to ION until 4 us and then all to IOP: SWP falls in
* 100 ps, SWN rises 20 ps later in 100 ps.
.subckt bench_rest VDD VBP VBC SWP SWN IOP ION
XCS a    VBP VDD VDD sg13_lv_pmos w=4u l=2u   ng=1 m=126
XCC tail VBC a   VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=126
XSP IOP  SWP tail VDD sg13_lv_pmos w=4u l=0.3u ng=2 m=126
XSN ION  SWN tail VDD sg13_lv_pmos w=4u l=0.3u ng=2 m=126
.ends bench_rest
XUR  vdda vbp vbc swp swn iop ion bench_rest
VSWP swp 0 DC {vdd} PWL(0 0 1u {vdd} 4u {vdd} 4.0001u 0)
VSWN swn 0 DC 0     PWL(0 0 4.00002u 0 4.00012u {vdd})

* rppd 390 ohm and 1 pF of cap_cmim on each output, as paidac_load and the benches
XRLP iop 0 0 rppd w=4e-6 l=5.73e-6 m=1 b=0
XRLN ion 0 0 rppd w=4e-6 l=5.73e-6 m=1 b=0
XCLP iop 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCLN ion 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* ---- Analysis -------------------------------------------------------------------------------------------------------
.save v(vbp) v(vbc) v(iref) v(vdda) v(xu1.csd) v(xu1.tail) v(xur.tail) i(vddb) i(vo1)
.csparam vddc = {vdd}

* ---- Measures -------------------------------------------------------------------------------------------------------
.control
op
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let iref_pin_v = v(iref)
let unit_ua = 1e6 * i(vo1)
let cs_margin_mv = 1e3 * (v(vdda) - v(xu1.csd) - @n.xu1.xmcs.nsg13_lv_pmos[vdss])
let cc_margin_mv = 1e3 * (v(xu1.csd) - v(xu1.tail) - @n.xu1.xmcc.nsg13_lv_pmos[vdss])
let sw_margin_mv = 1e3 * (v(xu1.tail) - 0.2 - @n.xu1.xmsp.nsg13_lv_pmos[vdss])
let bias_ua = -1e6 * i(vddb)
let tail_v = v(xu1.tail)
echo vbp_v = $&vbp_v
echo vbc_v = $&vbc_v
echo iref_pin_v = $&iref_pin_v
echo unit_ua = $&unit_ua
echo cs_margin_mv = $&cs_margin_mv
echo cc_margin_mv = $&cc_margin_mv
echo sw_margin_mv = $&sw_margin_mv
echo bias_ua = $&bias_ua
echo tail_v = $&tail_v
set vbp_final = $&vbp_v
set vbc_final = $&vbc_v
set unit_final = $&unit_ua

tran 0.5n 4.6u
* start-up: the last time before the step that VBP, VBC or the unit current is off its final value, from the ramp's end
let offp = abs(v(vbp) - $vbp_final) gt 1m
let offc = abs(v(vbc) - $vbc_final) gt 1m
let offu = abs(1e6 * i(vo1) - $unit_final) gt 0.004
let before = time lt 3.99u
let startup_us = 1e6 * (vecmax(time * offp * before) - 1u)
let startup_vbc_us = 1e6 * (vecmax(time * offc * before) - 1u)
let startup_unit_us = 1e6 * (vecmax(time * offu * before) - 1u)
echo startup_us = $&startup_us
echo startup_vbc_us = $&startup_vbc_us
echo startup_unit_us = $&startup_unit_us

* full-scale step at 4 us: the largest move of VBP, VBC and of the switching units' tail
meas tran vbp_pre  find v(vbp)      at=3.99u
meas tran vbc_pre  find v(vbc)      at=3.99u
meas tran tail_pre find v(xur.tail) at=3.99u
meas tran vbp_hi   max v(vbp)      from=4u to=4.6u
meas tran vbp_lo   min v(vbp)      from=4u to=4.6u
meas tran vbc_hi   max v(vbc)      from=4u to=4.6u
meas tran vbc_lo   min v(vbc)      from=4u to=4.6u
meas tran tail_hi  max v(xur.tail) from=4u to=4.6u
meas tran tail_lo  min v(xur.tail) from=4u to=4.6u
let vbp_settle_offset_mv = 1e3 * abs(vbp_pre - $vbp_final)
let tail_dip_mv = 1e3 * (tail_pre - tail_lo)
let tail_rise_mv = 1e3 * (tail_hi - tail_pre)
let kick_vbp_mv = 1e3 * max(vbp_hi - vbp_pre, vbp_pre - vbp_lo)
let kick_vbc_mv = 1e3 * max(vbc_hi - vbc_pre, vbc_pre - vbc_lo)
echo vbp_settle_offset_mv = $&vbp_settle_offset_mv
echo tail_dip_mv = $&tail_dip_mv
echo tail_rise_mv = $&tail_rise_mv
echo kick_vbp_mv = $&kick_vbp_mv
echo kick_vbc_mv = $&kick_vbc_mv
.endc
.end
