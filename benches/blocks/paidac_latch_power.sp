* paidac_latch_power.sp: seven latches' supply power with the full-scale tone
* ----------------------------------------------------------------------------------------------------------------------

* ---- Fixture and stimulus --------------------------------------------------------------------------------------------
.include latch_fixture.spice
.include ../../build/blocks/latch_power.spice

* ---- Analysis --------------------------------------------------------------------------------------------------------
.save i(vddl)
.tran 10p 1635n 0 50p
.csparam vddc = {vdd}

* ---- Measures --------------------------------------------------------------------------------------------------------
* The window starts a quarter period before edge 2 and holds the tone's 128 clock edges and 128 code changes.
.control
run
let power = 1
meas tran power avg i(vddl) from=31.875n to=1631.875n
let latch_power_uw = -power * vddc * 1e6
echo latch_power_uw = $&latch_power_uw
.endc
.end
