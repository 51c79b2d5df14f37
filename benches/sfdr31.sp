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
* 16 settling periods, 128 recorded (edges 16 to 144, 210 to 1810 ns), one spare.
.save v(outp) v(outn) v(clk) v(iref) i(VDD) v(vdd)
.tran 10p 1.8225u 0 200p

* ---- Records ---------------------------------------------------------------------------------------------------------
* The post (measure/post_sfdr.py 31) resamples the differential output at 32 points a period and prints sfdr31_db and
* analog_spur_dbc (DC to 40 MHz); the deck prints the DAC's own VDD power over the record.
.control
set wr_singlescale
set wr_vecnames
run
meas tran idd_avg avg i(VDD) from=210n to=1810n
meas tran vdd_avg avg v(vdd) from=210n to=1810n
let power = -idd_avg * vdd_avg * 1e3
echo "power_mw = $&power"
meas tran iref_pin_v avg v(iref) from=210n to=1810n
wrdata sfdr31.txt v(outp) v(outn) v(clk)
.endc
.end
