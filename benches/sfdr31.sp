* ==== sfdr31.sp: SFDR of the 31-in-128 tone on transistors ====
* 19.375 MHz at 80 MS/s: the spread of the bits' delays and glitches weighs most near fs/4. Too long for CI; it runs
* from its own configuration (benches/long.toml).
.include ../spice/paidac.spice
.include ../tests/cases/sfdr_tone31.spice
.include drivers.spice

* ---- Supplies and reference ------------------------------------------------------------------------------------------
VDD   vdd   0  {vdd}
* The bench's reference (Paidac design review, R9): an ideal 16 uA with 10 MOhm and 0.2 pF across it.
IREF  iref  0  16u
RREF  iref  0  10meg
CREF  iref  0  0.2p

* ---- Device under test -----------------------------------------------------------------------------------------------
XDUT   vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 outp outn  paidac
COUTP  outp  0  1p
COUTN  outn  0  1p

* ---- Analysis --------------------------------------------------------------------------------------------------------
* 4 settling periods, 128 recorded (edges 4 to 132, 60 to 1660 ns), one spare.
.save v(outp) v(outn) v(clk) v(iref) i(VDD) v(vdd) i(v.xdut.xcore.vlatch)
.tran 10p 1.6725u 0 200p

* ---- Records ---------------------------------------------------------------------------------------------------------
* The post (measure/post_sfdr.py 31) resamples the differential output at 32 points a period and prints sfdr31_db and
* analog_spur_dbc (DC to 40 MHz); the deck prints the DAC's own VDD power over the record, split as the sfdr bench
* splits it (driver_power_mw through paidac_core's ammeter Vlatch, array_power_mw the rest).
.control
set wr_singlescale
set wr_vecnames
run
meas tran idd_avg avg i(VDD) from=60n to=1660n
meas tran ilatch_avg avg i(v.xdut.xcore.vlatch) from=60n to=1660n
meas tran vdd_avg avg v(vdd) from=60n to=1660n
let power = -idd_avg * vdd_avg * 1e3
let driver_power = ilatch_avg * vdd_avg * 1e3
let array_power = power - driver_power
echo "power_mw = $&power"
echo "driver_power_mw = $&driver_power"
echo "array_power_mw = $&array_power"
meas tran iref_pin_v avg v(iref) from=60n to=1660n
wrdata sfdr31.txt v(outp) v(outn) v(clk)
* ngspice's analysis time, which the post prints as cpu_s and cpu_s_per_period (CI's budget is CPU time)
rusage time > cpu.txt
.endc
.end
