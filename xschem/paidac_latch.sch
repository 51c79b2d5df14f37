v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {paidac_latch.sch
Latch and make-before-break switch driver, one bit
--------------------------------------------------------------------------------------------------------
NU = units driven (2^k for bit k). NWP, NWN = the rest of the SWP and SWN lines (drawn wire, extracted) in unit
loads, one for each side because the two drawn lines differ. NMAX = matched fanout of B1.
B2 and each NOR half are one device each, NU+NWP (or NU+NWN) units wide, with one finger a unit: a single wide
finger gave bit 0 (0.34 um) more drive per um than bit 6 (9.8 um) and 35 to 42 ps of skew.
The dummy B2 and NOR inputs are NMAX-NU-NWP (NWN) units wide, so B1 sees NMAX units in every bit; NMAX = 210
covers bit 6's drawn lines, about 190 units, with a real dummy left over.} -40 -900 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 -320 0 1 {name=p3 lab=CLK}
C {iopin.sym} -200 -280 0 1 {name=p4 lab=D}
C {iopin.sym} -200 -240 0 1 {name=p5 lab=SWP}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=SWN}
T {Clock buffer, one per latch (CLK pin load = 7 latches)} -40 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MC1P l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ckn}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {CLK input: 0.84/0.42 um, so the CLK pin carries 1.3 um of gate a latch} 110 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -190 0 0 {name=MC1N l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -190 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -220 0 1 {name=l6 lab=ckn}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -190 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MC2P l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} 20 -110 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 20 -80 0 1 {name=l12 lab=VDD}
T {CK: drives two 1.5 um slave write gates and MC3 (fanout ~1.7)} 110 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MC2N l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MC3P l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 20 110 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=ckb}
C {lab_pin.sym} 20 140 0 1 {name=l20 lab=VDD}
T {CKB = not CK, for the master: on the falling edge CK closes the slave} 110 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MC3N l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 20 220 0 1 {name=l22 lab=ckb}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=VSS}
T {before CKB opens the master, so the two never pass data together} 110 230 0 0 0.2 0.2 {}
T {Data inverter} 660 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MDP l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l25 lab=D}
C {lab_pin.sym} 720 -330 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 720 -270 0 1 {name=l27 lab=db}
C {lab_pin.sym} 720 -300 0 1 {name=l28 lab=VDD}
T {DB for the master; D settles half a period before the edge: small} 810 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -190 0 0 {name=MDN l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -190 0 0 {name=l29 lab=D}
C {lab_pin.sym} 720 -220 0 1 {name=l30 lab=db}
C {lab_pin.sym} 720 -160 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 -190 0 1 {name=l32 lab=VSS}
T {Master latch: open while CLK is low (CKB high), written by NMOS stacks} 1360 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MM1N l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l33 lab=D}
C {lab_pin.sym} 1420 -330 0 1 {name=l34 lab=mb}
C {lab_pin.sym} 1420 -270 0 1 {name=l35 lab=mm1}
C {lab_pin.sym} 1420 -300 0 1 {name=l36 lab=VSS}
T {write stacks 0.84 um: two in series beat the 0.3 um keeper PMOS} 1510 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -190 0 0 {name=MM2N l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -190 0 0 {name=l37 lab=ckb}
C {lab_pin.sym} 1420 -220 0 1 {name=l38 lab=mm1}
C {lab_pin.sym} 1420 -160 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 -190 0 1 {name=l40 lab=VSS}
T {at sf, 1.08 V, -40 C} 1510 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -80 0 0 {name=MM3N l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -80 0 0 {name=l41 lab=db}
C {lab_pin.sym} 1420 -110 0 1 {name=l42 lab=m}
C {lab_pin.sym} 1420 -50 0 1 {name=l43 lab=mm2}
C {lab_pin.sym} 1420 -80 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 30 0 0 {name=MM4N l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 1420 0 0 1 {name=l46 lab=mm2}
C {lab_pin.sym} 1420 60 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 30 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 140 0 0 {name=MM5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 140 0 0 {name=l49 lab=mb}
C {lab_pin.sym} 1420 110 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1420 170 0 1 {name=l51 lab=m}
C {lab_pin.sym} 1420 140 0 1 {name=l52 lab=VDD}
T {keepers 0.3 um: weak, so that writing needs no clocked keeper} 1510 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MM5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 1420 220 0 1 {name=l54 lab=m}
C {lab_pin.sym} 1420 280 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 250 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 360 0 0 {name=MM6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 360 0 0 {name=l57 lab=m}
C {lab_pin.sym} 1420 330 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1420 390 0 1 {name=l59 lab=mb}
C {lab_pin.sym} 1420 360 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 470 0 0 {name=MM6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 470 0 0 {name=l61 lab=m}
C {lab_pin.sym} 1420 440 0 1 {name=l62 lab=mb}
C {lab_pin.sym} 1420 500 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 470 0 1 {name=l64 lab=VSS}
T {Slave latch: open while CLK is high; pull-down by CK, pull-up by CKN} 2060 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MS1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l65 lab=m}
C {lab_pin.sym} 2120 -330 0 1 {name=l66 lab=qb}
C {lab_pin.sym} 2120 -270 0 1 {name=l67 lab=ss1}
C {lab_pin.sym} 2120 -300 0 1 {name=l68 lab=VSS}
T {write stacks 1.5 um: Q or QB falls ~60 ps after CK rises (typical)} 2210 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -190 0 0 {name=MS2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -190 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 2120 -220 0 1 {name=l70 lab=ss1}
C {lab_pin.sym} 2120 -160 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 -190 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -80 0 0 {name=MS3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -80 0 0 {name=l73 lab=mb}
C {lab_pin.sym} 2120 -110 0 1 {name=l74 lab=q}
C {lab_pin.sym} 2120 -50 0 1 {name=l75 lab=ss2}
C {lab_pin.sym} 2120 -80 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 30 0 0 {name=MS4N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 30 0 0 {name=l77 lab=ck}
C {lab_pin.sym} 2120 0 0 1 {name=l78 lab=ss2}
C {lab_pin.sym} 2120 60 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 30 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 140 0 0 {name=MS7P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 140 0 0 {name=l81 lab=mb}
C {lab_pin.sym} 2120 110 0 1 {name=l82 lab=sp1}
C {lab_pin.sym} 2120 170 0 1 {name=l83 lab=q}
C {lab_pin.sym} 2120 140 0 1 {name=l84 lab=VDD}
T {clocked pull-ups 1.5 um, enabled by CKN (one inverter after CLK, before CK):} 2210 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=MS8P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=l85 lab=ckn}
C {lab_pin.sym} 2120 220 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2120 280 0 1 {name=l87 lab=sp1}
C {lab_pin.sym} 2120 250 0 1 {name=l88 lab=VDD}
T {the rising output moves with the falling one, and Q, QB cross mid-rail} 2210 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 360 0 0 {name=MS9P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 360 0 0 {name=l89 lab=m}
C {lab_pin.sym} 2120 330 0 1 {name=l90 lab=sp2}
C {lab_pin.sym} 2120 390 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 2120 360 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 470 0 0 {name=MS10P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 470 0 0 {name=l93 lab=ckn}
C {lab_pin.sym} 2120 440 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2120 500 0 1 {name=l95 lab=sp2}
C {lab_pin.sym} 2120 470 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 580 0 0 {name=MS5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 580 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 2120 550 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2120 610 0 1 {name=l99 lab=q}
C {lab_pin.sym} 2120 580 0 1 {name=l100 lab=VDD}
T {keepers 0.3 um: hold the code while CLK is low, give way to the writes} 2210 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 690 0 0 {name=MS5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 690 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 2120 660 0 1 {name=l102 lab=q}
C {lab_pin.sym} 2120 720 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2120 690 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MS6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 800 0 0 {name=l105 lab=q}
C {lab_pin.sym} 2120 770 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 2120 830 0 1 {name=l107 lab=qb}
C {lab_pin.sym} 2120 800 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 910 0 0 {name=MS6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 910 0 0 {name=l109 lab=q}
C {lab_pin.sym} 2120 880 0 1 {name=l110 lab=qb}
C {lab_pin.sym} 2120 940 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 910 0 1 {name=l112 lab=VSS}
T {B0: isolates the latch nodes (a0 = Q, a0b = QB)} 2760 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MB0P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -300 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 2820 -330 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 2820 -270 0 1 {name=l115 lab=a0}
C {lab_pin.sym} 2820 -300 0 1 {name=l116 lab=VDD}
T {8/4 um: fanout 4.1 into B1 (49.5 um of gate)} 2910 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -190 0 0 {name=MB0N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -190 0 0 {name=l117 lab=qb}
C {lab_pin.sym} 2820 -220 0 1 {name=l118 lab=a0}
C {lab_pin.sym} 2820 -160 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2820 -190 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -80 0 0 {name=MB0PB l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -80 0 0 {name=l121 lab=q}
C {lab_pin.sym} 2820 -110 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 2820 -50 0 1 {name=l123 lab=a0b}
C {lab_pin.sym} 2820 -80 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 30 0 0 {name=MB0NB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 30 0 0 {name=l125 lab=q}
C {lab_pin.sym} 2820 0 0 1 {name=l126 lab=a0b}
C {lab_pin.sym} 2820 60 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 30 0 1 {name=l128 lab=VSS}
T {B1: drives NMAX B2 units in every bit (NU+NWP real + NMAX-NU-NWP dummy, the same on the B side):
same load, same delay} 3460 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MB1P l=0.13u w=33u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -300 0 0 {name=l129 lab=a0}
C {lab_pin.sym} 3520 -330 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 3520 -270 0 1 {name=l131 lab=a}
C {lab_pin.sym} 3520 -300 0 1 {name=l132 lab=VDD}
T {33/16.5 um into 210 x 1.05 um of B2 gates (fanout 4.5)} 3610 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -190 0 0 {name=MB1N l=0.13u w=16.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 -190 0 0 {name=l133 lab=a0}
C {lab_pin.sym} 3520 -220 0 1 {name=l134 lab=a}
C {lab_pin.sym} 3520 -160 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3520 -190 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -80 0 0 {name=MB1PB l=0.13u w=33u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -80 0 0 {name=l137 lab=a0b}
C {lab_pin.sym} 3520 -110 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 3520 -50 0 1 {name=l139 lab=ab}
C {lab_pin.sym} 3520 -80 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 30 0 0 {name=MB1NB l=0.13u w=16.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 30 0 0 {name=l141 lab=a0b}
C {lab_pin.sym} 3520 0 0 1 {name=l142 lab=ab}
C {lab_pin.sym} 3520 60 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3520 30 0 1 {name=l144 lab=VSS}
T {B2: NU+NWP (B2B: NU+NWN) units wide, one finger a unit.
Skewed: fast rise (make), slower fall (break)} 4160 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=MB2P l=0.13u w="'0.6u*(NU+NWP)'" ng="'max(1,floor(NU+NWP+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -300 0 0 {name=l145 lab=a}
C {lab_pin.sym} 4220 -330 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 4220 -270 0 1 {name=l147 lab=x}
C {lab_pin.sym} 4220 -300 0 1 {name=l148 lab=VDD}
T {0.6 um PMOS a unit: X (and XB) rise fast, the make edge} 4310 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -190 0 0 {name=MB2N l=0.13u w="'0.45u*(NU+NWP)'" ng="'max(1,floor(NU+NWP+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -190 0 0 {name=l149 lab=a}
C {lab_pin.sym} 4220 -220 0 1 {name=l150 lab=x}
C {lab_pin.sym} 4220 -160 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 4220 -190 0 1 {name=l152 lab=VSS}
T {0.45 um NMOS a unit: X (and XB) fall later than they rise} 4310 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -80 0 0 {name=MB2PB l=0.13u w="'0.6u*(NU+NWN)'" ng="'max(1,floor(NU+NWN+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -80 0 0 {name=l153 lab=ab}
C {lab_pin.sym} 4220 -110 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 4220 -50 0 1 {name=l155 lab=xb}
C {lab_pin.sym} 4220 -80 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 30 0 0 {name=MB2NB l=0.13u w="'0.45u*(NU+NWN)'" ng="'max(1,floor(NU+NWN+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 30 0 0 {name=l157 lab=ab}
C {lab_pin.sym} 4220 0 0 1 {name=l158 lab=xb}
C {lab_pin.sym} 4220 60 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 4220 30 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 140 0 0 {name=ME2P l=0.13u w="'0.6u*(NMAX-NU-NWP)'" ng="'max(1,floor(NMAX-NU-NWP+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 140 0 0 {name=l161 lab=a}
C {lab_pin.sym} 4220 110 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 4220 170 0 1 {name=l163 lab=xd}
C {lab_pin.sym} 4220 140 0 1 {name=l164 lab=VDD}
T {dummy B2, NMAX-NU-NWP (NWN) units wide: B1 sees NMAX units in every bit} 4310 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 250 0 0 {name=ME2N l=0.13u w="'0.45u*(NMAX-NU-NWP)'" ng="'max(1,floor(NMAX-NU-NWP+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 250 0 0 {name=l165 lab=a}
C {lab_pin.sym} 4220 220 0 1 {name=l166 lab=xd}
C {lab_pin.sym} 4220 280 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 4220 250 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 360 0 0 {name=ME2PB l=0.13u w="'0.6u*(NMAX-NU-NWN)'" ng="'max(1,floor(NMAX-NU-NWN+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 360 0 0 {name=l169 lab=ab}
C {lab_pin.sym} 4220 330 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 4220 390 0 1 {name=l171 lab=xbd}
C {lab_pin.sym} 4220 360 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 470 0 0 {name=ME2NB l=0.13u w="'0.45u*(NMAX-NU-NWN)'" ng="'max(1,floor(NMAX-NU-NWN+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 470 0 0 {name=l173 lab=ab}
C {lab_pin.sym} 4220 440 0 1 {name=l174 lab=xbd}
C {lab_pin.sym} 4220 500 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 4220 470 0 1 {name=l176 lab=VSS}
T {Output: cross-coupled NOR pair, NU+NWP and NU+NWN units wide, one finger a unit.
SWP = NOR(X, SWN), SWN = NOR(XB, SWP)} 4860 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -300 0 0 {name=MON1 l=0.13u w="'1.0u*(NU+NWP)'" ng="'max(1,floor(NU+NWP+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -300 0 0 {name=l177 lab=x}
C {lab_pin.sym} 4920 -330 0 1 {name=l178 lab=SWP}
C {lab_pin.sym} 4920 -270 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 4920 -300 0 1 {name=l180 lab=VSS}
T {make: 1.0 um NMOS a unit pulls one switch gate (~7 fF) and its wire to VSS} 5010 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -190 0 0 {name=MON2 l=0.13u w="'0.3u*(NU+NWP)'" ng="'max(1,floor(NU+NWP+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -190 0 0 {name=l181 lab=SWN}
C {lab_pin.sym} 4920 -220 0 1 {name=l182 lab=SWP}
C {lab_pin.sym} 4920 -160 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 4920 -190 0 1 {name=l184 lab=VSS}
T {hold 0.3 um: keeps SWP low until SWN has fallen} 5010 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -80 0 0 {name=MOP1 l=0.13u w="'0.8u*(NU+NWP)'" ng="'max(1,floor(NU+NWP+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -80 0 0 {name=l185 lab=x}
C {lab_pin.sym} 4920 -110 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 4920 -50 0 1 {name=l187 lab=swp_i}
C {lab_pin.sym} 4920 -80 0 1 {name=l188 lab=VDD}
T {break: two 0.8 um PMOS in series; SWP rises only once X is low} 5010 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 30 0 0 {name=MOP2 l=0.13u w="'0.8u*(NU+NWP)'" ng="'max(1,floor(NU+NWP+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 30 0 0 {name=l189 lab=SWN}
C {lab_pin.sym} 4920 0 0 1 {name=l190 lab=swp_i}
C {lab_pin.sym} 4920 60 0 1 {name=l191 lab=SWP}
C {lab_pin.sym} 4920 30 0 1 {name=l192 lab=VDD}
T {and SWN is already low: the switch turning off waits for the one turning on} 5010 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 140 0 0 {name=MNN1 l=0.13u w="'1.0u*(NU+NWN)'" ng="'max(1,floor(NU+NWN+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 140 0 0 {name=l193 lab=xb}
C {lab_pin.sym} 4920 110 0 1 {name=l194 lab=SWN}
C {lab_pin.sym} 4920 170 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 4920 140 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 250 0 0 {name=MNN2 l=0.13u w="'0.3u*(NU+NWN)'" ng="'max(1,floor(NU+NWN+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 250 0 0 {name=l197 lab=SWP}
C {lab_pin.sym} 4920 220 0 1 {name=l198 lab=SWN}
C {lab_pin.sym} 4920 280 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 4920 250 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 360 0 0 {name=MNP1 l=0.13u w="'0.8u*(NU+NWN)'" ng="'max(1,floor(NU+NWN+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 360 0 0 {name=l201 lab=xb}
C {lab_pin.sym} 4920 330 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 4920 390 0 1 {name=l203 lab=swn_i}
C {lab_pin.sym} 4920 360 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 470 0 0 {name=MNP2 l=0.13u w="'0.8u*(NU+NWN)'" ng="'max(1,floor(NU+NWN+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 470 0 0 {name=l205 lab=SWP}
C {lab_pin.sym} 4920 440 0 1 {name=l206 lab=swn_i}
C {lab_pin.sym} 4920 500 0 1 {name=l207 lab=SWN}
C {lab_pin.sym} 4920 470 0 1 {name=l208 lab=VDD}
T {Dummy NOR inputs on the dummy B2 outputs (NMAX-NU-NWP, NMAX-NU-NWN units): MOS capacitors, no output switches} 5560 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -300 0 0 {name=MDN1 l=0.13u w="'1.0u*(NMAX-NU-NWP)'" ng="'max(1,floor(NMAX-NU-NWP+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 -300 0 0 {name=l209 lab=xd}
C {lab_pin.sym} 5620 -330 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 5620 -270 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 5620 -300 0 1 {name=l212 lab=VSS}
T {gate load of a real NOR input (1.0 um NMOS, 0.8 um PMOS) on each dummy B2} 5710 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -190 0 0 {name=MDP1 l=0.13u w="'0.8u*(NMAX-NU-NWP)'" ng="'max(1,floor(NMAX-NU-NWP+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 -190 0 0 {name=l213 lab=xd}
C {lab_pin.sym} 5620 -220 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 5620 -160 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 5620 -190 0 1 {name=l216 lab=VDD}
T {unit; as capacitors they switch no output (a switching dummy NOR pair, in an earlier} 5710 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -80 0 0 {name=MDM1 l=0.13u w="'1.0u*(NMAX-NU-NWN)'" ng="'max(1,floor(NMAX-NU-NWN+0.5))'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 -80 0 0 {name=l217 lab=xbd}
C {lab_pin.sym} 5620 -110 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 5620 -50 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 5620 -80 0 1 {name=l220 lab=VSS}
T {larger sizing, drew 0.17 mA of VDD with every bit toggling each period)} 5710 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 30 0 0 {name=MDQ1 l=0.13u w="'0.8u*(NMAX-NU-NWN)'" ng="'max(1,floor(NMAX-NU-NWN+0.5))'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 30 0 0 {name=l221 lab=xbd}
C {lab_pin.sym} 5620 0 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 5620 60 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 5620 30 0 1 {name=l224 lab=VDD}
