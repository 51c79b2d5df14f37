* Paidac sfdr bench: the whole DAC from its operating point, 4 settling periods, then 128 periods of the full-scale
* 7-in-128 tone (4.375 MHz at 80 MS/s) (Paidac architecture, "Benches and rows"). The post
* (measure/post_sfdr.py) resamples the differential output at 32 points a period over exactly the 128 periods and
* prints sfdr_db (DC to 40 MHz), the analog spur level and each bit's toggle cost. The deck prints power_mw: the DAC's
* own VDD power over those 128 periods (the bench drivers have their own supply), split into driver_power_mw (the
* latches, drivers and clock, whose supply paidac_core takes through its ammeter Vlatch) and array_power_mw (the
* rest: array, bias and loads).
.include ../spice/paidac.spice
.include ../tests/cases/sfdr_tone7.spice
.include drivers.spice

VDD vdd 0 {vdd}
* The bench's reference (Paidac design review R9): an ideal 16 uA sunk from IREF, with 10 MOhm and 0.2 pF across it.
IREF iref 0 16u
RREF iref 0 10meg
CREF iref 0 0.2p

XDUT vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 outp outn paidac
COUTP outp 0 1p
COUTN outn 0 1p

.save v(outp) v(outn) v(clk) v(iref) i(VDD) v(vdd) i(v.xdut.xcore.vlatch)
.tran 10p 1.6725u 0 200p

.control
set wr_singlescale
set wr_vecnames
run
* Edge 4 (the tone's first code) at 60 ns, edge 132 at 1660 ns: exactly 128 periods.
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
wrdata sfdr.txt v(outp) v(outn) v(clk)
* ngspice's analysis time, which the post prints as cpu_s and cpu_s_per_period (CI's budget is CPU time)
rusage time > cpu.txt
.endc
.end
