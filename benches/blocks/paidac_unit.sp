* paidac_unit.sp: one unit cell with ideal bias
* ----------------------------------------------------------------------------------------------------------------------

* ---- Settings -------------------------------------------------------------------------------------------------------
* The highest output is 0.22 V (200 mV and the 10 % of rppd wcs). VBC is set by the control block so that the CS
* has Vsd = vdss + 60 mV.
.csparam vddc = {vdd}
* The output resistance asks for tight tolerances: a 20 mV step moves the unit's current by about 0.1 nA.
.options method=gear reltol=1e-6 abstol=1e-15

* ---- Gate ramps -----------------------------------------------------------------------------------------------------

* 100 ps each, rail to rail. The falling gate goes first; the rising one starts so that the two cross
* at 0.05 V: t_rise_start = t_fall_start + 100p * (1 - 2 * 0.05 / vdd).
.param tr=100p xo=0.05
.param t1=1n t2={t1 + tr*(1 - 2*xo/vdd)}
.param t3=3n t4={t3 + tr*(1 - 2*xo/vdd)}

* ---- Supplies and bias -------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xrep vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
iref vbp 0 4u
vbc vbc 0 {vdd-0.80}
* IOP -> ION at t1 (SWN falls first), ION -> IOP at t3 (SWP falls first)
vswp swp 0 dc 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
vswn swn 0 dc {vdd} pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t4} 0 {t4+tr} {vdd})
viop iop 0 0.22
vion ion 0 0.22
xdut vdd vbp vbc swp swn iop ion paidac_unit

* ---- Measures -----------------------------------------------------------------------------------------------------
.control
* every analysis starts with no plot left: a failed one then leaves its figures empty, never stale
* ---- VBC: CS Vsd = vdss + 60 mV (CS Vsd falls by about 0.84 V for each volt VBC rises; 8 steps settle it) ----
let vb = vddc - 0.80
set vbs = "$&vb"
repeat 8
  alter vbc dc = $vbs
  destroy all
  op
  let err = v(vdd) - v(xdut.csd) - @n.xdut.xmcs.nsg13_lv_pmos[vdss] - 0.06
  let vb = $vbs + err
  set vbs = "$&vb"
end
alter vbc dc = $vbs
destroy all
op
let unit_ua = 1e6 * i(viop)
let tail_v = v(xdut.tail)
let vbc_v = v(vbc)
let vdd_minus_vbc_mv = 1e3 * (v(vdd) - v(vbc))
let cs_vsd_mv = 1e3 * (v(vdd) - v(xdut.csd))
let cc_vsd_mv = 1e3 * (v(xdut.csd) - v(xdut.tail))
let sw_vsd_mv = 1e3 * (v(xdut.tail) - v(iop))
let cs_margin_mv = cs_vsd_mv - 1e3 * @n.xdut.xmcs.nsg13_lv_pmos[vdss]
let cc_margin_mv = cc_vsd_mv - 1e3 * @n.xdut.xmcc.nsg13_lv_pmos[vdss]
let sw_margin_mv = sw_vsd_mv - 1e3 * @n.xdut.xmsp.nsg13_lv_pmos[vdss]
let rep_vsd_mv = 1e3 * (v(vdd) - v(vbp))
let gm_over_id = @n.xdut.xmcs.nsg13_lv_pmos[gm] / @n.xdut.xmcs.nsg13_lv_pmos[ids]
* kit mismatch (sg13g2_moslv_mismatch.lib): delvto 2.2 mV and factuo 0.0033 over sqrt(W*L in um^2), W*L = 8
let sigma_est_pct = 100 * sqrt((gm_over_id * 0.0022 / sqrt(8))^2 + (0.0033 / sqrt(8))^2)
let cgg_on_ff = 1e15 * @n.xdut.xmsp.nsg13_lv_pmos[cgg]
let cgg_off_ff = 1e15 * @n.xdut.xmsn.nsg13_lv_pmos[cgg]
echo "unit_ua = $&unit_ua"
echo "tail_v = $&tail_v"
echo "vbc_v = $&vbc_v"
echo "vdd_minus_vbc_mv = $&vdd_minus_vbc_mv"
echo "cs_vsd_mv = $&cs_vsd_mv"
echo "cc_vsd_mv = $&cc_vsd_mv"
echo "sw_vsd_mv = $&sw_vsd_mv"
echo "cs_margin_mv = $&cs_margin_mv"
echo "cc_margin_mv = $&cc_margin_mv"
echo "sw_margin_mv = $&sw_margin_mv"
echo "replica_vsd_mv = $&rep_vsd_mv"
echo "cs_gm_over_id = $&gm_over_id"
echo "sigma_est_pct = $&sigma_est_pct"
echo "cgg_on_ff = $&cgg_on_ff"
echo "cgg_off_ff = $&cgg_off_ff"

* ---- output resistance of the conducting side, DC step 0.19 -> 0.21 V on IOP ----
destroy all
dc viop 0.19 0.21 0.02
let rout_mohm = 1e-6 * 0.02 / (i(viop)[0] - i(viop)[1])
echo "rout_mohm = $&rout_mohm"

* ---- small-signal port capacitances at 10 MHz (and the output conductance at 1 kHz) ----
* state as above: SWP at VSS (IOP switch on), SWN at VDD (ION switch off)
alter @viop[acmag] = 1
destroy all
ac lin 1 1k 1k
let rout_ac_mohm = 1e-6 / abs(real(i(viop)))
echo "rout_ac_mohm = $&rout_ac_mohm"
destroy all
ac lin 1 10meg 10meg
let cout_on_ff = 1e15 * abs(imag(i(viop))) / (2 * pi * 1e7)
echo "cout_on_ff = $&cout_on_ff"
alter @viop[acmag] = 0
alter @vion[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let cout_off_ff = 1e15 * abs(imag(i(vion))) / (2 * pi * 1e7)
echo "cout_off_ff = $&cout_off_ff"
alter @vion[acmag] = 0
alter @vswp[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let cgate_on_ff = 1e15 * abs(imag(i(vswp))) / (2 * pi * 1e7)
echo "cgate_on_ff = $&cgate_on_ff"
alter @vswp[acmag] = 0
alter @vswn[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let cgate_off_ff = 1e15 * abs(imag(i(vswn))) / (2 * pi * 1e7)
echo "cgate_off_ff = $&cgate_off_ff"
alter @vswn[acmag] = 0

* ---- switching transient: tail excursion ----
option reltol=1e-4 abstol=1e-12
save v(xdut.tail) i(viop) i(vion) i(vswp) i(vswn)
destroy all
tran 1p 5n
meas tran tail0 find v(xdut.tail) at=0.9n
meas tran tmax1 max v(xdut.tail) from=0.95n to=2.9n
meas tran tmin1 min v(xdut.tail) from=0.95n to=2.9n
meas tran tail2 find v(xdut.tail) at=2.9n
meas tran tmax2 max v(xdut.tail) from=2.95n to=5n
meas tran tmin2 min v(xdut.tail) from=2.95n to=5n
meas tran ion_end find i(vion) at=2.9n
meas tran iop_end find i(viop) at=4.9n
* gate charge over a full swing, as the driver delivers it (large-signal gate capacitance = charge / vdd)
meas tran qswn_fall integ i(vswn) from=0.95n to=2.5n
meas tran qswp_rise integ i(vswp) from=0.95n to=2.5n
let cgate_fall_ls_ff = 1e15 * abs(qswn_fall) / vddc
let cgate_rise_ls_ff = 1e15 * abs(qswp_rise) / vddc
echo "cgate_fall_ls_ff = $&cgate_fall_ls_ff"
echo "cgate_rise_ls_ff = $&cgate_rise_ls_ff"
let exc_up1_mv = 1e3 * (tmax1 - tail0)
let exc_dn1_mv = 1e3 * (tail0 - tmin1)
let exc_up2_mv = 1e3 * (tmax2 - tail2)
let exc_dn2_mv = 1e3 * (tail2 - tmin2)
let tail_exc_mv = max(exc_up1_mv, exc_dn1_mv)
let tail_exc_back_mv = max(exc_up2_mv, exc_dn2_mv)
let ion_after_ua = 1e6 * ion_end
let iop_after_ua = 1e6 * iop_end
echo "tail_exc_up_mv = $&exc_up1_mv"
echo "tail_exc_down_mv = $&exc_dn1_mv"
echo "tail_exc_mv = $&tail_exc_mv"
echo "tail_exc_back_mv = $&tail_exc_back_mv"
echo "ion_after_ua = $&ion_after_ua"
echo "iop_after_ua = $&iop_after_ua"

.endc
.end
