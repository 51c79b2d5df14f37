* Paidac function bench: the whole DAC from a VDD and IREF ramp at 80 MS/s (Paidac architecture, "Benches and rows").
* VDD and IREF rise from 0 over 1 us; the clock and the 24-code sequence that toggles every bit run from the start.
* Codes are scored from 2 us on (Paidac design review R5: the bias's start-up, about 10 pF of current-source gates on
* VBP, takes up to 1.5 us at slow_cold). The post (measure/post_function.py) prints fs_diff_mv, code_error_lsb and
* vbp_drift_mv; the deck prints the IREF pin voltage (R9: the reference's required compliance).
.include ../spice/paidac.spice
.include ../tests/cases/function_seq.spice
.include drivers.spice

VDD vdd 0 PWL(0 0 1u {vdd})
* The bench's reference (R9): an ideal 16 uA sunk from the IREF pin, with 10 MOhm and 0.2 pF across it.
IREF iref 0 PWL(0 0 1u 16u)
RREF iref 0 10meg
CREF iref 0 0.2p

XDUT vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 outp outn paidac
COUTP outp 0 1p
COUTN outn 0 1p

.save v(outp) v(outn) v(clk) v(iref) v(xdut.xcore.vbp) i(VDD)
.tran 10p 2.336u 0 200p

.control
set wr_singlescale
set wr_vecnames
run
meas tran iref_pin_v avg v(iref) from=2.0u to=2.33u
meas tran idd_avg avg i(VDD) from=2.0u to=2.33u
wrdata function.txt v(outp) v(outn) v(clk) v(xdut.xcore.vbp)
.endc
.end
