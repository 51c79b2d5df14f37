* Paidac sfdr bench: the whole DAC from its operating point, 16 settling periods, then 128 periods of the full-scale
* 7-in-128 tone (4.375 MHz at 80 MS/s) (Paidac architecture, "Benches and rows"). The post
* (measure/post_sfdr.py) resamples the differential output at 32 points a period over exactly the 128 periods and
* prints sfdr_db (DC to 40 MHz). The deck prints power_mw: the DAC's own VDD power over those 128 periods (the bench
* drivers have their own supply).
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

.save v(outp) v(outn) v(clk) v(iref) i(VDD) v(vdd)
.tran 10p 1.8225u 0 200p

.control
set wr_singlescale
set wr_vecnames
run
* Edge 16 (the tone's first code) at 210 ns, edge 144 at 1810 ns: exactly 128 periods.
meas tran idd_avg avg i(VDD) from=210n to=1810n
meas tran vdd_avg avg v(vdd) from=210n to=1810n
let power = -idd_avg * vdd_avg * 1e3
echo "power_mw = $&power"
meas tran iref_pin_v avg v(iref) from=210n to=1810n
wrdata sfdr.txt v(outp) v(outn) v(clk)
.endc
.end
