v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {paidac_latch.sch
Latch and make-before-break switch driver, one bit
--------------------------------------------------------------------------------------------------------
NU = unit switch pairs driven (2^k for bit k). NW = the rest of the bit's switch line, its extracted wire, in unit
loads of one switch gate (5.4 fF), the same for SWP and SWN, whose drawn lines are mirror pairs. The line is NU + NW
unit loads, and every stage after B0 is sized to it: one driver size a bit, the same on both sides, no dummy load.
NOR: NU+NW units, one finger a unit (a single wide finger gave bit 0 more drive per um than bit 6). B2: 1/G of that.
B1: half of B2. B0 is fixed, so its delay grows with B1, i.e. with the line; B2's fanout G falls as the line grows so
that the two PMOS rises of the make path (A0 at B0, X at B2) add up to the same delay in every bit.} -40 -900 0 0 0.3 0.3 {}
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
T {8/4 um: fanout 2.7 into bit 6's B1 (32 um of gate)} 2910 -320 0 0 0.2 0.2 {}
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
T {B1: a quarter of B2's gate (fanout 4), so B0 sees a load that grows with the line} 3460 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MB1P l=0.13u w="'fb1*1e-8*floor(2*wb1n/fb1/1e-8 + 0.5)'" ng="'fb1'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -300 0 0 {name=l_mb1p_g lab=a0}
C {lab_pin.sym} 3520 -330 0 1 {name=l_mb1p_t lab=VDD}
C {lab_pin.sym} 3520 -270 0 1 {name=l_mb1p_b lab=a}
C {lab_pin.sym} 3520 -300 0 1 {name=l_mb1p_w lab=VDD}
T {2:1 PMOS:NMOS, NMOS 0.175 um a B2 unit + 0.12 um, at least 0.6 um: 21/10.6 um in bit 6, 1.5/0.77 um in bit 0. A narrower
NMOS is late out of proportion at the slow corners (0.44 um: bit 0 8 ps behind bit 6 at slow_cold, 1.6 ps at typical)} 3610 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -190 0 0 {name=MB1N l=0.13u w="'fb1*1e-8*floor(wb1n/fb1/1e-8 + 0.5)'" ng="'fb1'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 -190 0 0 {name=l_mb1n_g lab=a0}
C {lab_pin.sym} 3520 -220 0 1 {name=l_mb1n_t lab=a}
C {lab_pin.sym} 3520 -160 0 1 {name=l_mb1n_b lab=VSS}
C {lab_pin.sym} 3520 -190 0 1 {name=l_mb1n_w lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -80 0 0 {name=MB1PB l=0.13u w="'fb1*1e-8*floor(2*wb1n/fb1/1e-8 + 0.5)'" ng="'fb1'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -80 0 0 {name=l_mb1pb_g lab=a0b}
C {lab_pin.sym} 3520 -110 0 1 {name=l_mb1pb_t lab=VDD}
C {lab_pin.sym} 3520 -50 0 1 {name=l_mb1pb_b lab=ab}
C {lab_pin.sym} 3520 -80 0 1 {name=l_mb1pb_w lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 30 0 0 {name=MB1NB l=0.13u w="'fb1*1e-8*floor(wb1n/fb1/1e-8 + 0.5)'" ng="'fb1'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 30 0 0 {name=l_mb1nb_g lab=a0b}
C {lab_pin.sym} 3520 0 0 1 {name=l_mb1nb_t lab=ab}
C {lab_pin.sym} 3520 60 0 1 {name=l_mb1nb_b lab=VSS}
C {lab_pin.sym} 3520 30 0 1 {name=l_mb1nb_w lab=VSS}
T {B2: NB2 = (NU+NW)/G units, one finger a unit.
X (XB) falls faster than it rises: the break input falls before the make line does} 4160 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=MB2P l=0.13u w="'fb2*1e-8*floor(0.6u*nb2/fb2/1e-8 + 0.5)'" ng="'fb2'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -300 0 0 {name=l_mb2p_g lab=a}
C {lab_pin.sym} 4220 -330 0 1 {name=l_mb2p_t lab=VDD}
C {lab_pin.sym} 4220 -270 0 1 {name=l_mb2p_b lab=x}
C {lab_pin.sym} 4220 -300 0 1 {name=l_mb2p_w lab=VDD}
T {0.6 um PMOS a unit: X (and XB) rise, the make edge} 4310 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -190 0 0 {name=MB2N l=0.13u w="'fb2*1e-8*floor(1.5u*nb2/fb2/1e-8 + 0.5)'" ng="'fb2'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -190 0 0 {name=l_mb2n_g lab=a}
C {lab_pin.sym} 4220 -220 0 1 {name=l_mb2n_t lab=x}
C {lab_pin.sym} 4220 -160 0 1 {name=l_mb2n_b lab=VSS}
C {lab_pin.sym} 4220 -190 0 1 {name=l_mb2n_w lab=VSS}
T {1.5 um NMOS a unit: XB falls early and fast, while SWP is still high, so that the hold absorbs what XB couples into SWN.
Latch fixture with the drawn pair coupling, typical, bit 6's held line below VSS: 0.9 um 67 mV, 1.5 um 56 mV, 2.0 um 56 mV,
0.6 um 87 mV. What is left is SWP's own fall, coupled into SWN once the hold MNN2 lets go (a stronger hold did not help)} 4310 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -80 0 0 {name=MB2PB l=0.13u w="'fb2*1e-8*floor(0.6u*nb2/fb2/1e-8 + 0.5)'" ng="'fb2'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -80 0 0 {name=l_mb2pb_g lab=ab}
C {lab_pin.sym} 4220 -110 0 1 {name=l_mb2pb_t lab=VDD}
C {lab_pin.sym} 4220 -50 0 1 {name=l_mb2pb_b lab=xb}
C {lab_pin.sym} 4220 -80 0 1 {name=l_mb2pb_w lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 30 0 0 {name=MB2NB l=0.13u w="'fb2*1e-8*floor(1.5u*nb2/fb2/1e-8 + 0.5)'" ng="'fb2'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 30 0 0 {name=l_mb2nb_g lab=ab}
C {lab_pin.sym} 4220 0 0 1 {name=l_mb2nb_t lab=xb}
C {lab_pin.sym} 4220 60 0 1 {name=l_mb2nb_b lab=VSS}
C {lab_pin.sym} 4220 30 0 1 {name=l_mb2nb_w lab=VSS}
T {Output: cross-coupled NOR pair, NU+NW units each, one finger a unit.
SWP = NOR(X, SWN), SWN = NOR(XB, SWP)} 4860 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -300 0 0 {name=MON1 l=0.13u w="'fo*1e-8*floor(1.0u*nline/fo/1e-8 + 0.5)'" ng="'fo'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -300 0 0 {name=l_mon1_g lab=x}
C {lab_pin.sym} 4920 -330 0 1 {name=l_mon1_t lab=SWP}
C {lab_pin.sym} 4920 -270 0 1 {name=l_mon1_b lab=VSS}
C {lab_pin.sym} 4920 -300 0 1 {name=l_mon1_w lab=VSS}
T {make: 1.0 um NMOS a unit pulls one switch gate and its share of the wire to VSS} 5010 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -190 0 0 {name=MON2 l=0.13u w="'fo*1e-8*floor(0.6u*nline/fo/1e-8 + 0.5)'" ng="'fo'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -190 0 0 {name=l_mon2_g lab=SWN}
C {lab_pin.sym} 4920 -220 0 1 {name=l_mon2_t lab=SWP}
C {lab_pin.sym} 4920 -160 0 1 {name=l_mon2_b lab=VSS}
C {lab_pin.sym} 4920 -190 0 1 {name=l_mon2_w lab=VSS}
T {hold 0.6 um: keeps SWP low while SWN is high, against what X couples in as it falls} 5010 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -80 0 0 {name=MOP1 l=0.13u w="'fo*1e-8*floor(0.6u*nline/fo/1e-8 + 0.5)'" ng="'fo'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -80 0 0 {name=l_mop1_g lab=x}
C {lab_pin.sym} 4920 -110 0 1 {name=l_mop1_t lab=swp_i}
C {lab_pin.sym} 4920 -50 0 1 {name=l_mop1_b lab=SWP}
C {lab_pin.sym} 4920 -80 0 1 {name=l_mop1_w lab=VDD}
T {break: two 0.6 um PMOS in series; SWP rises only once X is low and SWN has fallen} 5010 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 30 0 0 {name=MOP2 l=0.13u w="'fo*1e-8*floor(0.6u*nline/fo/1e-8 + 0.5)'" ng="'fo'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 30 0 0 {name=l_mop2_g lab=SWN}
C {lab_pin.sym} 4920 0 0 1 {name=l_mop2_t lab=VDD}
C {lab_pin.sym} 4920 60 0 1 {name=l_mop2_b lab=swp_i}
C {lab_pin.sym} 4920 30 0 1 {name=l_mop2_w lab=VDD}
T {the SWN-gated PMOS on the VDD side, so that falling SWN couples into swp_i, not SWP (R21, R28)} 5010 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 140 0 0 {name=MNN1 l=0.13u w="'fo*1e-8*floor(1.0u*nline/fo/1e-8 + 0.5)'" ng="'fo'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 140 0 0 {name=l_mnn1_g lab=xb}
C {lab_pin.sym} 4920 110 0 1 {name=l_mnn1_t lab=SWN}
C {lab_pin.sym} 4920 170 0 1 {name=l_mnn1_b lab=VSS}
C {lab_pin.sym} 4920 140 0 1 {name=l_mnn1_w lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 250 0 0 {name=MNN2 l=0.13u w="'fo*1e-8*floor(0.6u*nline/fo/1e-8 + 0.5)'" ng="'fo'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 250 0 0 {name=l_mnn2_g lab=SWP}
C {lab_pin.sym} 4920 220 0 1 {name=l_mnn2_t lab=SWN}
C {lab_pin.sym} 4920 280 0 1 {name=l_mnn2_b lab=VSS}
C {lab_pin.sym} 4920 250 0 1 {name=l_mnn2_w lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 360 0 0 {name=MNP1 l=0.13u w="'fo*1e-8*floor(0.6u*nline/fo/1e-8 + 0.5)'" ng="'fo'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 360 0 0 {name=l_mnp1_g lab=xb}
C {lab_pin.sym} 4920 330 0 1 {name=l_mnp1_t lab=swn_i}
C {lab_pin.sym} 4920 390 0 1 {name=l_mnp1_b lab=SWN}
C {lab_pin.sym} 4920 360 0 1 {name=l_mnp1_w lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 470 0 0 {name=MNP2 l=0.13u w="'fo*1e-8*floor(0.6u*nline/fo/1e-8 + 0.5)'" ng="'fo'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 470 0 0 {name=l_mnp2_g lab=SWP}
C {lab_pin.sym} 4920 440 0 1 {name=l_mnp2_t lab=VDD}
C {lab_pin.sym} 4920 500 0 1 {name=l_mnp2_b lab=swn_i}
C {lab_pin.sym} 4920 470 0 1 {name=l_mnp2_w lab=VDD}
T {Sizes from the line L = NU + NW. Fit at typical over lines of 13 to 250 units (latch block fixture, B2 with its
earlier 0.9 um NMOS): B0 takes 0.58 ps more per B2 unit behind B1, B2 takes 18.5 ps more per unit of its fanout G
into the NOR, so the two add up to a L/G + b G. Held at its least for a line of LMAX units, this gives
G = sqrt(R) (sqrt(LMAX) + sqrt(LMAX - L)), R = a/b, the same delay in every bit with L <= LMAX.
The redrawn lines: 21 units in bit 0 up to 224.5 in bit 6 (64 + 866.9 fF / 5.4 fF). LMAX = 243 keeps bit 6 below it
by the same 8 % as before (at LMAX = 205 bit 6 was clamped and came 5.4 ps late in the step bench at typical).
R sets the bits with the largest G (bits 0 to 3) against bit 6, and moves them more at the slow corners than at
typical (latch fixture, skew against bit 6): R = 0.036 left them up to 8.9 ps late at slow_cold and 2.3 ps early at
typical, R = 0.0345 up to 5.7 ps late at slow_cold and 5.3 ps early at typical; R = 0.035 lies between.
B1: 0.175 um a B2 unit plus 0.12 um, at least 0.6 um: narrow B1s come late at the slow corners (bits 0 to 2).
G is 5.7 in bit 0, 3.7 in bit 6. LMAX covers bit 6 up to 967 fF of wire; a longer line gets G = sqrt(R LMAX)
and comes late. Every width is a whole number of 10 nm a finger.} 5560 -375 0 0 0.25 0.25 {}
C {code_shown.sym} 5560 -120 0 0 {name=SIZES only_toplevel=false value=".param nline = 'NU + NW'
.param gb2 = 'sqrt(0.035) * (sqrt(243) + sqrt(max(0, 243 - nline)))'
.param nb2 = 'nline / gb2'
.param wb1n = 'max(0.6u, 0.175u * nb2 + 0.12u)'
.param fo = 'max(1, floor(nline + 0.5))'
.param fb2 = 'max(1, floor(nb2 + 0.5))'
.param fb1 = 'max(1, floor(wb1n / 1u + 0.5))'
"}
