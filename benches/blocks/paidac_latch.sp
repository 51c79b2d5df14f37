* paidac_latch quick bench: the seven latch-and-driver cells of Paidac (xschem/paidac_latch.sch, NU = 1 .. 64)
* into real switch-gate loads, at one corner.
*
* Netlist first, from the project's root (xschem writes the top cell's .subckt/.ends as comments, and cannot write
* a parameter on the top cell's .subckt line, so the sed restores both and declares NU and NW with defaults):
*   xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory' \
*     -o build/helper_latch -N paidac_latch.spice xschem/paidac_latch.sch
*   sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/; s/^\(\.subckt paidac_latch .*\)$/\1 NU=1 NW=0/' \
*     build/helper_latch/paidac_latch.spice
*   cd build/helper_latch && ngspice -b ../../benches/blocks/paidac_latch.sp
* Typical corner as written. Other corners: replace mos_tt and cap_typ, .temp and vdd:
*   slow_cold mos_ss cap_wcs -40 C 1.08 V; slow_hot mos_ss cap_wcs 85 C 1.08 V; fast_cold mos_ff cap_bcs -40 C
*   1.32 V; skewed_cold mos_sf cap_typ -40 C 1.08 V. (cap_* only scales the kit's cparasitic wire loads here.)
*
* Bench (ideal sources outside the cells only):
*   VDDL feeds the seven latches alone and ramps from 0 to vdd in 2 ns at the start (power-up from all nodes at 0 V).
*   CLK: a 80 MHz PWL (50 ps edges, rising 50 % at 6.25 ns + n x 12.5 ns) through sg13g2_buf_4 on the bench
*   supply, 16 fF of estimated wire (paidac_core's figure). D<k>: PWL with 50 ps edges changing at n x 12.5 ns,
*   just after each falling CLK edge, through sg13g2_buf_2, 4 fF of wire each.
*   Cells: NU = 2^k, NW = 0 (no fixed wire on the switch-gate lines: the load is 1.5 fF of wire a unit).
*   Loads: bit k drives 2^k unit switch pairs: two PMOS sg13_lv_pmos W=4u L=0.3u ng=2 (m = 2^k, body at VDD),
*   sources on a tail fed by an ideal 4 uA a unit, drains held at 0.1 V, and 1.5 fF a unit of wire (cparasitic)
*   on each of SWP<k> and SWN<k>.
*   Codes, one a period: 0 x 4 (power-up), 127, 0, 127, 0 (every bit switches both ways; edges measured at
*   81.25 ns, D 0 -> 1, and 93.75 ns, D 1 -> 0), then 44 and 128 periods of a 7-in-128 full-scale tone,
*   code(n) = round(63.5 + 63.5 sin(2 pi 7 n / 128 + pi / 128)), for the power: 112.5 ns to 1712.5 ns holds
*   exactly 128 clock periods and the 128 code changes of one tone period.
*
* Prints, as name = number:
*   clk_to_q_ns       CLK pin 50 % to the latch output (slave nodes Q and QB crossing), worst bit and direction
*   drv_to_cross_ns   latch output to the SWP/SWN crossing, worst
*   clk_to_cross_ns   CLK pin 50 % to the SWP/SWN crossing, worst
*   crossing_v        the SWP/SWN crossing level, worst bit and direction (the switch needs <= 0.1 V)
*   skew_ps           |crossing time of bit 6 - that of bit k|, k = 0 .. 5, worst of both directions
*   latch_power_uw    VDDL power of the seven cells over the 128 tone periods (clock every period)
*   tail_up_mv, tail_down_mv   bit 6's tail node around an edge, against its value 0.5 ns before (worst); the
*                     bench's tail carries only the two switches, no CS or cascode, so the gate edges' kick
*                     through the switches' gate capacitance is larger here than in the unit
*   powerup_ok        1 if every SWP<k> is above 0.9 vdd and every SWN<k> below 0.1 vdd at 50 ns (code 0)
*   meas_missing      how many measurements found no event (must be 0)

.param vdd=1.20
.csparam vddc={vdd}
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include paidac_latch.spice
.options method=gear reltol=1e-4

VDDL vddl 0 pwl(0 0 2n {vdd})
VDRV vdrv 0 {vdd}
VLD vld 0 {vdd}
VSD sd 0 0.1

VCLK csrc 0 pwl(0 0 6.225n 0 6.275n {vdd} 12.45n {vdd} 12.5n 0) r=0
XBCLK clk csrc vdrv 0 sg13g2_buf_4
XWCLK clk 0 cparasitic c=16f
VD0 dsrc0 0 pwl(0 0 50n 0 50.05n {vdd} 62.5n {vdd} 62.55n 0 75n 0 75.05n {vdd} 87.5n {vdd} 87.55n 0 112.5n 0 112.55n
+ {vdd} 125n {vdd} 125.05n 0 137.5n 0 137.55n {vdd} 162.5n {vdd} 162.55n 0 187.5n 0 187.55n {vdd} 212.5n {vdd}
+ 212.55n 0 225n 0 225.05n {vdd} 237.5n {vdd} 237.55n 0 300n 0 300.05n {vdd} 312.5n {vdd} 312.55n 0 337.5n 0 337.55n
+ {vdd} 350n {vdd} 350.05n 0 375n 0 375.05n {vdd} 412.5n {vdd} 412.55n 0 425n 0 425.05n {vdd} 437.5n {vdd} 437.55n 0
+ 450n 0 450.05n {vdd} 462.5n {vdd} 462.55n 0 487.5n 0 487.55n {vdd} 512.5n {vdd} 512.55n 0 537.5n 0 537.55n {vdd}
+ 550n {vdd} 550.05n 0 562.5n 0 562.55n {vdd} 575n {vdd} 575.05n 0 587.5n 0 587.55n {vdd} 600n {vdd} 600.05n 0
+ 612.5n 0 612.55n {vdd} 637.5n {vdd} 637.55n 0 662.5n 0 662.55n {vdd} 687.5n {vdd} 687.55n 0 700n 0 700.05n {vdd}
+ 712.5n {vdd} 712.55n 0 725n 0 725.05n {vdd} 737.5n {vdd} 737.55n 0 775n 0 775.05n {vdd} 800n {vdd} 800.05n 0
+ 812.5n 0 812.55n {vdd} 837.5n {vdd} 837.55n 0 850n 0 850.05n {vdd} 912.5n {vdd} 912.55n 0 925n 0 925.05n {vdd}
+ 937.5n {vdd} 937.55n 0 962.5n 0 962.55n {vdd} 987.5n {vdd} 987.55n 0 1012.5n 0 1012.55n {vdd} 1025n {vdd} 1025.05n
+ 0 1037.5n 0 1037.55n {vdd} 1100n {vdd} 1100.05n 0 1112.5n 0 1112.55n {vdd} 1137.5n {vdd} 1137.55n 0 1150n 0
+ 1150.05n {vdd} 1175n {vdd} 1175.05n 0 1212.5n 0 1212.55n {vdd} 1225n {vdd} 1225.05n 0 1237.5n 0 1237.55n {vdd}
+ 1250n {vdd} 1250.05n 0 1262.5n 0 1262.55n {vdd} 1287.5n {vdd} 1287.55n 0 1312.5n 0 1312.55n {vdd} 1337.5n {vdd}
+ 1337.55n 0 1350n 0 1350.05n {vdd} 1362.5n {vdd} 1362.55n 0 1375n 0 1375.05n {vdd} 1387.5n {vdd} 1387.55n 0 1400n 0
+ 1400.05n {vdd} 1412.5n {vdd} 1412.55n 0 1437.5n 0 1437.55n {vdd} 1462.5n {vdd} 1462.55n 0 1487.5n 0 1487.55n {vdd}
+ 1500n {vdd} 1500.05n 0 1512.5n 0 1512.55n {vdd} 1525n {vdd} 1525.05n 0 1537.5n 0 1537.55n {vdd} 1575n {vdd}
+ 1575.05n 0 1600n 0 1600.05n {vdd} 1612.5n {vdd} 1612.55n 0 1637.5n 0 1637.55n {vdd} 1650n {vdd} 1650.05n 0 1712.5n
+ 0 1712.55n {vdd})
VD1 dsrc1 0 pwl(0 0 50n 0 50.05n {vdd} 62.5n {vdd} 62.55n 0 75n 0 75.05n {vdd} 87.5n {vdd} 87.55n 0 125n 0 125.05n
+ {vdd} 137.5n {vdd} 137.55n 0 150n 0 150.05n {vdd} 200n {vdd} 200.05n 0 212.5n 0 212.55n {vdd} 225n {vdd} 225.05n 0
+ 262.5n 0 262.55n {vdd} 287.5n {vdd} 287.55n 0 300n 0 300.05n {vdd} 312.5n {vdd} 312.55n 0 325n 0 325.05n {vdd}
+ 350n {vdd} 350.05n 0 375n 0 375.05n {vdd} 387.5n {vdd} 387.55n 0 400n 0 400.05n {vdd} 425n {vdd} 425.05n 0 450n 0
+ 450.05n {vdd} 487.5n {vdd} 487.55n 0 500n 0 500.05n {vdd} 512.5n {vdd} 512.55n 0 537.5n 0 537.55n {vdd} 550n {vdd}
+ 550.05n 0 575n 0 575.05n {vdd} 600n {vdd} 600.05n 0 612.5n 0 612.55n {vdd} 637.5n {vdd} 637.55n 0 650n 0 650.05n
+ {vdd} 662.5n {vdd} 662.55n 0 700n 0 700.05n {vdd} 725n {vdd} 725.05n 0 750n 0 750.05n {vdd} 762.5n {vdd} 762.55n 0
+ 775n 0 775.05n {vdd} 800n {vdd} 800.05n 0 825n 0 825.05n {vdd} 837.5n {vdd} 837.55n 0 850n 0 850.05n {vdd} 862.5n
+ {vdd} 862.55n 0 887.5n 0 887.55n {vdd} 925n {vdd} 925.05n 0 937.5n 0 937.55n {vdd} 950n {vdd} 950.05n 0 1000n 0
+ 1000.05n {vdd} 1012.5n {vdd} 1012.55n 0 1025n 0 1025.05n {vdd} 1062.5n {vdd} 1062.55n 0 1087.5n 0 1087.55n {vdd}
+ 1100n {vdd} 1100.05n 0 1112.5n 0 1112.55n {vdd} 1125n {vdd} 1125.05n 0 1150n 0 1150.05n {vdd} 1175n {vdd} 1175.05n
+ 0 1187.5n 0 1187.55n {vdd} 1200n {vdd} 1200.05n 0 1225n 0 1225.05n {vdd} 1250n {vdd} 1250.05n 0 1287.5n 0 1287.55n
+ {vdd} 1300n {vdd} 1300.05n 0 1312.5n 0 1312.55n {vdd} 1337.5n {vdd} 1337.55n 0 1350n 0 1350.05n {vdd} 1375n {vdd}
+ 1375.05n 0 1400n 0 1400.05n {vdd} 1412.5n {vdd} 1412.55n 0 1437.5n 0 1437.55n {vdd} 1450n {vdd} 1450.05n 0 1462.5n
+ 0 1462.55n {vdd} 1500n {vdd} 1500.05n 0 1525n 0 1525.05n {vdd} 1550n {vdd} 1550.05n 0 1562.5n 0 1562.55n {vdd}
+ 1575n {vdd} 1575.05n 0 1600n 0 1600.05n {vdd} 1625n {vdd} 1625.05n 0 1637.5n 0 1637.55n {vdd} 1650n {vdd} 1650.05n
+ 0 1662.5n 0 1662.55n {vdd} 1687.5n {vdd} 1687.55n 0)
VD2 dsrc2 0 pwl(0 0 50n 0 50.05n {vdd} 62.5n {vdd} 62.55n 0 75n 0 75.05n {vdd} 87.5n {vdd} 87.55n 0 100n 0 100.05n
+ {vdd} 112.5n {vdd} 112.55n 0 125n 0 125.05n {vdd} 137.5n {vdd} 137.55n 0 150n 0 150.05n {vdd} 200n {vdd} 200.05n 0
+ 212.5n 0 212.55n {vdd} 225n {vdd} 225.05n 0 237.5n 0 237.55n {vdd} 250n {vdd} 250.05n 0 300n 0 300.05n {vdd}
+ 337.5n {vdd} 337.55n 0 362.5n 0 362.55n {vdd} 375n {vdd} 375.05n 0 387.5n 0 387.55n {vdd} 412.5n {vdd} 412.55n 0
+ 425n 0 425.05n {vdd} 462.5n {vdd} 462.55n 0 475n 0 475.05n {vdd} 500n {vdd} 500.05n 0 525n 0 525.05n {vdd} 550n
+ {vdd} 550.05n 0 562.5n 0 562.55n {vdd} 575n {vdd} 575.05n 0 587.5n 0 587.55n {vdd} 600n {vdd} 600.05n 0 625n 0
+ 625.05n {vdd} 650n {vdd} 650.05n 0 675n 0 675.05n {vdd} 687.5n {vdd} 687.55n 0 725n 0 725.05n {vdd} 737.5n {vdd}
+ 737.55n 0 762.5n 0 762.55n {vdd} 775n {vdd} 775.05n 0 787.5n 0 787.55n {vdd} 812.5n {vdd} 812.55n 0 850n 0 850.05n
+ {vdd} 900n {vdd} 900.05n 0 912.5n 0 912.55n {vdd} 925n {vdd} 925.05n 0 937.5n 0 937.55n {vdd} 950n {vdd} 950.05n 0
+ 1000n 0 1000.05n {vdd} 1012.5n {vdd} 1012.55n 0 1025n 0 1025.05n {vdd} 1037.5n {vdd} 1037.55n 0 1050n 0 1050.05n
+ {vdd} 1100n {vdd} 1100.05n 0 1137.5n 0 1137.55n {vdd} 1162.5n {vdd} 1162.55n 0 1175n 0 1175.05n {vdd} 1187.5n
+ {vdd} 1187.55n 0 1212.5n 0 1212.55n {vdd} 1225n {vdd} 1225.05n 0 1262.5n 0 1262.55n {vdd} 1275n {vdd} 1275.05n 0
+ 1300n 0 1300.05n {vdd} 1325n {vdd} 1325.05n 0 1350n 0 1350.05n {vdd} 1362.5n {vdd} 1362.55n 0 1375n 0 1375.05n
+ {vdd} 1387.5n {vdd} 1387.55n 0 1400n 0 1400.05n {vdd} 1425n {vdd} 1425.05n 0 1450n 0 1450.05n {vdd} 1475n {vdd}
+ 1475.05n 0 1487.5n 0 1487.55n {vdd} 1525n {vdd} 1525.05n 0 1537.5n 0 1537.55n {vdd} 1562.5n {vdd} 1562.55n 0 1575n
+ 0 1575.05n {vdd} 1587.5n {vdd} 1587.55n 0 1612.5n 0 1612.55n {vdd} 1650n {vdd} 1650.05n 0 1700n 0 1700.05n {vdd}
+ 1712.5n {vdd} 1712.55n 0)
VD3 dsrc3 0 pwl(0 0 50n 0 50.05n {vdd} 62.5n {vdd} 62.55n 0 75n 0 75.05n {vdd} 87.5n {vdd} 87.55n 0 100n 0 100.05n
+ {vdd} 112.5n {vdd} 112.55n 0 137.5n 0 137.55n {vdd} 150n {vdd} 150.05n 0 162.5n 0 162.55n {vdd} 187.5n {vdd}
+ 187.55n 0 200n 0 200.05n {vdd} 212.5n {vdd} 212.55n 0 237.5n 0 237.55n {vdd} 275n {vdd} 275.05n 0 337.5n 0 337.55n
+ {vdd} 350n {vdd} 350.05n 0 387.5n 0 387.55n {vdd} 450n {vdd} 450.05n 0 475n 0 475.05n {vdd} 500n {vdd} 500.05n 0
+ 537.5n 0 537.55n {vdd} 550n {vdd} 550.05n 0 575n 0 575.05n {vdd} 600n {vdd} 600.05n 0 612.5n 0 612.55n {vdd} 650n
+ {vdd} 650.05n 0 675n 0 675.05n {vdd} 700n {vdd} 700.05n 0 762.5n 0 762.55n {vdd} 800n {vdd} 800.05n 0 812.5n 0
+ 812.55n {vdd} 875n {vdd} 875.05n 0 912.5n 0 912.55n {vdd} 937.5n {vdd} 937.55n 0 950n 0 950.05n {vdd} 962.5n {vdd}
+ 962.55n 0 987.5n 0 987.55n {vdd} 1000n {vdd} 1000.05n 0 1012.5n 0 1012.55n {vdd} 1037.5n {vdd} 1037.55n 0 1075n 0
+ 1075.05n {vdd} 1137.5n {vdd} 1137.55n 0 1150n 0 1150.05n {vdd} 1187.5n {vdd} 1187.55n 0 1250n 0 1250.05n {vdd}
+ 1275n {vdd} 1275.05n 0 1300n 0 1300.05n {vdd} 1337.5n {vdd} 1337.55n 0 1350n 0 1350.05n {vdd} 1375n {vdd} 1375.05n
+ 0 1400n 0 1400.05n {vdd} 1412.5n {vdd} 1412.55n 0 1450n 0 1450.05n {vdd} 1475n {vdd} 1475.05n 0 1500n 0 1500.05n
+ {vdd} 1562.5n {vdd} 1562.55n 0 1600n 0 1600.05n {vdd} 1612.5n {vdd} 1612.55n 0 1675n 0 1675.05n {vdd} 1712.5n
+ {vdd} 1712.55n 0)
VD4 dsrc4 0 pwl(0 0 50n 0 50.05n {vdd} 62.5n {vdd} 62.55n 0 75n 0 75.05n {vdd} 87.5n {vdd} 87.55n 0 125n 0 125.05n
+ {vdd} 137.5n {vdd} 137.55n 0 150n 0 150.05n {vdd} 200n {vdd} 200.05n 0 212.5n 0 212.55n {vdd} 225n {vdd} 225.05n 0
+ 250n 0 250.05n {vdd} 262.5n {vdd} 262.55n 0 312.5n 0 312.55n {vdd} 325n {vdd} 325.05n 0 337.5n 0 337.55n {vdd}
+ 362.5n {vdd} 362.55n 0 375n 0 375.05n {vdd} 425n {vdd} 425.05n 0 437.5n 0 437.55n {vdd} 450n {vdd} 450.05n 0
+ 462.5n 0 462.55n {vdd} 487.5n {vdd} 487.55n 0 562.5n 0 562.55n {vdd} 575n {vdd} 575.05n 0 587.5n 0 587.55n {vdd}
+ 662.5n {vdd} 662.55n 0 687.5n 0 687.55n {vdd} 700n {vdd} 700.05n 0 712.5n 0 712.55n {vdd} 725n {vdd} 725.05n 0
+ 775n 0 775.05n {vdd} 787.5n {vdd} 787.55n 0 812.5n 0 812.55n {vdd} 825n {vdd} 825.05n 0 837.5n 0 837.55n {vdd}
+ 887.5n {vdd} 887.55n 0 900n 0 900.05n {vdd} 925n {vdd} 925.05n 0 937.5n 0 937.55n {vdd} 950n {vdd} 950.05n 0 1000n
+ 0 1000.05n {vdd} 1012.5n {vdd} 1012.55n 0 1025n 0 1025.05n {vdd} 1050n {vdd} 1050.05n 0 1062.5n 0 1062.55n {vdd}
+ 1112.5n {vdd} 1112.55n 0 1125n 0 1125.05n {vdd} 1137.5n {vdd} 1137.55n 0 1162.5n 0 1162.55n {vdd} 1175n {vdd}
+ 1175.05n 0 1225n 0 1225.05n {vdd} 1237.5n {vdd} 1237.55n 0 1250n 0 1250.05n {vdd} 1262.5n {vdd} 1262.55n 0 1287.5n
+ 0 1287.55n {vdd} 1362.5n {vdd} 1362.55n 0 1375n 0 1375.05n {vdd} 1387.5n {vdd} 1387.55n 0 1462.5n 0 1462.55n {vdd}
+ 1487.5n {vdd} 1487.55n 0 1500n 0 1500.05n {vdd} 1512.5n {vdd} 1512.55n 0 1525n 0 1525.05n {vdd} 1575n {vdd}
+ 1575.05n 0 1587.5n 0 1587.55n {vdd} 1612.5n {vdd} 1612.55n 0 1625n 0 1625.05n {vdd} 1637.5n {vdd} 1637.55n 0
+ 1687.5n 0 1687.55n {vdd} 1700n {vdd} 1700.05n 0)
VD5 dsrc5 0 pwl(0 0 50n 0 50.05n {vdd} 62.5n {vdd} 62.55n 0 75n 0 75.05n {vdd} 87.5n {vdd} 87.55n 0 100n 0 100.05n
+ {vdd} 112.5n {vdd} 112.55n 0 137.5n 0 137.55n {vdd} 212.5n {vdd} 212.55n 0 237.5n 0 237.55n {vdd} 250n {vdd}
+ 250.05n 0 325n 0 325.05n {vdd} 350n {vdd} 350.05n 0 362.5n 0 362.55n {vdd} 437.5n {vdd} 437.55n 0 462.5n 0 462.55n
+ {vdd} 475n {vdd} 475.05n 0 550n 0 550.05n {vdd} 575n {vdd} 575.05n 0 600n 0 600.05n {vdd} 675n {vdd} 675.05n 0
+ 687.5n 0 687.55n {vdd} 712.5n {vdd} 712.55n 0 787.5n 0 787.55n {vdd} 800n {vdd} 800.05n 0 825n 0 825.05n {vdd}
+ 900n {vdd} 900.05n 0 912.5n 0 912.55n {vdd} 937.5n {vdd} 937.55n 0 1012.5n 0 1012.55n {vdd} 1037.5n {vdd} 1037.55n
+ 0 1050n 0 1050.05n {vdd} 1125n {vdd} 1125.05n 0 1150n 0 1150.05n {vdd} 1162.5n {vdd} 1162.55n 0 1237.5n 0 1237.55n
+ {vdd} 1262.5n {vdd} 1262.55n 0 1275n 0 1275.05n {vdd} 1350n {vdd} 1350.05n 0 1375n 0 1375.05n {vdd} 1400n {vdd}
+ 1400.05n 0 1475n 0 1475.05n {vdd} 1487.5n {vdd} 1487.55n 0 1512.5n 0 1512.55n {vdd} 1587.5n {vdd} 1587.55n 0 1600n
+ 0 1600.05n {vdd} 1625n {vdd} 1625.05n 0 1700n 0 1700.05n {vdd} 1712.5n {vdd} 1712.55n 0)
VD6 dsrc6 0 pwl(0 0 50n 0 50.05n {vdd} 62.5n {vdd} 62.55n 0 75n 0 75.05n {vdd} 87.5n {vdd} 87.55n 0 112.5n 0 112.55n
+ {vdd} 237.5n {vdd} 237.55n 0 350n 0 350.05n {vdd} 462.5n {vdd} 462.55n 0 575n 0 575.05n {vdd} 687.5n {vdd} 687.55n
+ 0 800n 0 800.05n {vdd} 912.5n {vdd} 912.55n 0 1037.5n 0 1037.55n {vdd} 1150n {vdd} 1150.05n 0 1262.5n 0 1262.55n
+ {vdd} 1375n {vdd} 1375.05n 0 1487.5n 0 1487.55n {vdd} 1600n {vdd} 1600.05n 0 1712.5n 0 1712.55n {vdd})
XBD0 d0 dsrc0 vdrv 0 sg13g2_buf_2
XWD0 d0 0 cparasitic c=4f
XBD1 d1 dsrc1 vdrv 0 sg13g2_buf_2
XWD1 d1 0 cparasitic c=4f
XBD2 d2 dsrc2 vdrv 0 sg13g2_buf_2
XWD2 d2 0 cparasitic c=4f
XBD3 d3 dsrc3 vdrv 0 sg13g2_buf_2
XWD3 d3 0 cparasitic c=4f
XBD4 d4 dsrc4 vdrv 0 sg13g2_buf_2
XWD4 d4 0 cparasitic c=4f
XBD5 d5 dsrc5 vdrv 0 sg13g2_buf_2
XWD5 d5 0 cparasitic c=4f
XBD6 d6 dsrc6 vdrv 0 sg13g2_buf_2
XWD6 d6 0 cparasitic c=4f
* one load per bit: NU unit switch pairs in parallel (identical units, so m = NU is exact here)
.subckt swload swp swn vld sd NU=1
ITAIL vld tail dc {4u*NU}
XSWP sd swp tail vld sg13_lv_pmos w=4u l=0.3u ng=2 m={NU}
XSWN sd swn tail vld sg13_lv_pmos w=4u l=0.3u ng=2 m={NU}
XWP swp 0 cparasitic c={NU*1.5f}
XWN swn 0 cparasitic c={NU*1.5f}
.ends swload
XL0 vddl 0 clk d0 swp0 swn0 paidac_latch NU=1
XT0 swp0 swn0 vld sd swload NU=1
XL1 vddl 0 clk d1 swp1 swn1 paidac_latch NU=2
XT1 swp1 swn1 vld sd swload NU=2
XL2 vddl 0 clk d2 swp2 swn2 paidac_latch NU=4
XT2 swp2 swn2 vld sd swload NU=4
XL3 vddl 0 clk d3 swp3 swn3 paidac_latch NU=8
XT3 swp3 swn3 vld sd swload NU=8
XL4 vddl 0 clk d4 swp4 swn4 paidac_latch NU=16
XT4 swp4 swn4 vld sd swload NU=16
XL5 vddl 0 clk d5 swp5 swn5 paidac_latch NU=32
XT5 swp5 swn5 vld sd swload NU=32
XL6 vddl 0 clk d6 swp6 swn6 paidac_latch NU=64
XT6 swp6 swn6 vld sd swload NU=64
.save v(clk) i(vddl) v(xt6.tail)
.save v(swp0) v(swn0) v(xl0.q) v(xl0.qb) v(swp1) v(swn1) v(xl1.q) v(xl1.qb) v(swp2) v(swn2) v(xl2.q) v(xl2.qb)
+ v(swp3) v(swn3) v(xl3.q) v(xl3.qb) v(swp4) v(swn4) v(xl4.q) v(xl4.qb) v(swp5) v(swn5) v(xl5.q) v(xl5.qb) v(swp6)
+ v(swn6) v(xl6.q) v(xl6.qb)

.control
tran 10p 1725n 0 50p
let bad = 0
let vh = vddc / 2
* edge r: D 0 -> 1 clocked at 81.25 ns; edge f: D 1 -> 0 clocked at 93.75 ns
let clk2q = 0
let drv = 0
let clk2x = 0
let xv = 0
let skew = 0
let tup = 0
let tdown = 0
foreach e 81.25 93.75
  let te = $e * 1e-9
  let t1 = te - 1e-9
  let t2 = te + 3e-9
  let tclk = -1
  meas tran tclk when v(clk)=$&vh rise=1 from=$&t1 to=$&t2
  let bad = bad + (tclk lt 0)
  let tq = -1
  let tc = -1
  let vc = -1
  meas tran tq when v(xl0.q)=v(xl0.qb) from=$&t1 to=$&t2
  meas tran tc when v(swp0)=v(swn0) from=$&t1 to=$&t2
  meas tran vc find v(swp0) when v(swp0)=v(swn0) from=$&t1 to=$&t2
  let bad = bad + (tq lt 0) + (tc lt 0) + (vc lt 0)
  let tc0 = tc
  let clk2q = max(clk2q, tq - tclk)
  let drv = max(drv, tc - tq)
  let clk2x = max(clk2x, tc - tclk)
  let xv = max(xv, vc)
  let tq = -1
  let tc = -1
  let vc = -1
  meas tran tq when v(xl1.q)=v(xl1.qb) from=$&t1 to=$&t2
  meas tran tc when v(swp1)=v(swn1) from=$&t1 to=$&t2
  meas tran vc find v(swp1) when v(swp1)=v(swn1) from=$&t1 to=$&t2
  let bad = bad + (tq lt 0) + (tc lt 0) + (vc lt 0)
  let tc1 = tc
  let clk2q = max(clk2q, tq - tclk)
  let drv = max(drv, tc - tq)
  let clk2x = max(clk2x, tc - tclk)
  let xv = max(xv, vc)
  let tq = -1
  let tc = -1
  let vc = -1
  meas tran tq when v(xl2.q)=v(xl2.qb) from=$&t1 to=$&t2
  meas tran tc when v(swp2)=v(swn2) from=$&t1 to=$&t2
  meas tran vc find v(swp2) when v(swp2)=v(swn2) from=$&t1 to=$&t2
  let bad = bad + (tq lt 0) + (tc lt 0) + (vc lt 0)
  let tc2 = tc
  let clk2q = max(clk2q, tq - tclk)
  let drv = max(drv, tc - tq)
  let clk2x = max(clk2x, tc - tclk)
  let xv = max(xv, vc)
  let tq = -1
  let tc = -1
  let vc = -1
  meas tran tq when v(xl3.q)=v(xl3.qb) from=$&t1 to=$&t2
  meas tran tc when v(swp3)=v(swn3) from=$&t1 to=$&t2
  meas tran vc find v(swp3) when v(swp3)=v(swn3) from=$&t1 to=$&t2
  let bad = bad + (tq lt 0) + (tc lt 0) + (vc lt 0)
  let tc3 = tc
  let clk2q = max(clk2q, tq - tclk)
  let drv = max(drv, tc - tq)
  let clk2x = max(clk2x, tc - tclk)
  let xv = max(xv, vc)
  let tq = -1
  let tc = -1
  let vc = -1
  meas tran tq when v(xl4.q)=v(xl4.qb) from=$&t1 to=$&t2
  meas tran tc when v(swp4)=v(swn4) from=$&t1 to=$&t2
  meas tran vc find v(swp4) when v(swp4)=v(swn4) from=$&t1 to=$&t2
  let bad = bad + (tq lt 0) + (tc lt 0) + (vc lt 0)
  let tc4 = tc
  let clk2q = max(clk2q, tq - tclk)
  let drv = max(drv, tc - tq)
  let clk2x = max(clk2x, tc - tclk)
  let xv = max(xv, vc)
  let tq = -1
  let tc = -1
  let vc = -1
  meas tran tq when v(xl5.q)=v(xl5.qb) from=$&t1 to=$&t2
  meas tran tc when v(swp5)=v(swn5) from=$&t1 to=$&t2
  meas tran vc find v(swp5) when v(swp5)=v(swn5) from=$&t1 to=$&t2
  let bad = bad + (tq lt 0) + (tc lt 0) + (vc lt 0)
  let tc5 = tc
  let clk2q = max(clk2q, tq - tclk)
  let drv = max(drv, tc - tq)
  let clk2x = max(clk2x, tc - tclk)
  let xv = max(xv, vc)
  let tq = -1
  let tc = -1
  let vc = -1
  meas tran tq when v(xl6.q)=v(xl6.qb) from=$&t1 to=$&t2
  meas tran tc when v(swp6)=v(swn6) from=$&t1 to=$&t2
  meas tran vc find v(swp6) when v(swp6)=v(swn6) from=$&t1 to=$&t2
  let bad = bad + (tq lt 0) + (tc lt 0) + (vc lt 0)
  let tc6 = tc
  let clk2q = max(clk2q, tq - tclk)
  let drv = max(drv, tc - tq)
  let clk2x = max(clk2x, tc - tclk)
  let xv = max(xv, vc)
  let skew = max(skew, abs(tc6 - tc0))
  let skew = max(skew, abs(tc6 - tc1))
  let skew = max(skew, abs(tc6 - tc2))
  let skew = max(skew, abs(tc6 - tc3))
  let skew = max(skew, abs(tc6 - tc4))
  let skew = max(skew, abs(tc6 - tc5))
  let tb = te - 0.5e-9
  meas tran tail0 find v(xt6.tail) at=$&tb
  meas tran tailmax max v(xt6.tail) from=$&te to=$&t2
  meas tran tailmin min v(xt6.tail) from=$&te to=$&t2
  let tup = max(tup, tailmax - tail0)
  let tdown = max(tdown, tail0 - tailmin)
end
let pavg = 1
meas tran pavg avg i(vddl) from=112.5n to=1712.5n
let bad = bad + (pavg ge 0)
let pw = -pavg * vddc * 1e6
let pu = 1
meas tran sp find v(swp0) at=50n
meas tran sn find v(swn0) at=50n
let pu = pu * (sp gt 0.9 * vddc) * (sn lt 0.1 * vddc)
meas tran sp find v(swp1) at=50n
meas tran sn find v(swn1) at=50n
let pu = pu * (sp gt 0.9 * vddc) * (sn lt 0.1 * vddc)
meas tran sp find v(swp2) at=50n
meas tran sn find v(swn2) at=50n
let pu = pu * (sp gt 0.9 * vddc) * (sn lt 0.1 * vddc)
meas tran sp find v(swp3) at=50n
meas tran sn find v(swn3) at=50n
let pu = pu * (sp gt 0.9 * vddc) * (sn lt 0.1 * vddc)
meas tran sp find v(swp4) at=50n
meas tran sn find v(swn4) at=50n
let pu = pu * (sp gt 0.9 * vddc) * (sn lt 0.1 * vddc)
meas tran sp find v(swp5) at=50n
meas tran sn find v(swn5) at=50n
let pu = pu * (sp gt 0.9 * vddc) * (sn lt 0.1 * vddc)
meas tran sp find v(swp6) at=50n
meas tran sn find v(swn6) at=50n
let pu = pu * (sp gt 0.9 * vddc) * (sn lt 0.1 * vddc)
let clk2q = clk2q * 1e9
let drv = drv * 1e9
let clk2x = clk2x * 1e9
let skew = skew * 1e12
let tup = tup * 1e3
let tdown = tdown * 1e3
echo
echo clk_to_q_ns = $&clk2q
echo drv_to_cross_ns = $&drv
echo clk_to_cross_ns = $&clk2x
echo crossing_v = $&xv
echo skew_ps = $&skew
echo latch_power_uw = $&pw
echo tail_up_mv = $&tup
echo tail_down_mv = $&tdown
echo powerup_ok = $&pu
echo meas_missing = $&bad
.endc
.end
