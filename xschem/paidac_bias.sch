v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {paidac_bias: the low-voltage cascode bias of Paidac. IREF = 16 uA, sunk from the IREF pin, sets VBP and VBC for the 127 unit cells
(unit CS W=4u L=2u on VBP, unit cascode W=4u L=0.5u on VBC).
Input diode: a replica of four units (M1, M2). VBP is taken from the replica cascode's drain (IREF, through R1), so the replica CS
sits at the same Vsd as a unit CS and each unit carries IREF/4 = 4 uA.
VBC: M3 copies one unit current into the NMOS mirror M4/M5, which sinks 3 x 4 uA through M6 (triode, gate on VBC) in series with M7
(three unit-cascode copies, diode-connected). M7 runs at the unit cascode's current density with its source where the unit cascode's
source must be, so each unit CS gets the drop of M6 across it: its vdss + 59 to 87 mV over the five corners (quick bench).
No loop: M3's current depends on VBP alone, so the reference current alone starts the bias. No amplifier.
Current from VDD, IREF included: 16 + 4 + 12 uA, 32.0 to 34.6 uA over the five corners (quick bench; limit 40 uA).
Decaps: C1 2.4 pF (1600 um2) on VBP, C2 19.6 pF (3 x 4356 um2) on VBC: 0.0147 mm2 of cap_cmim.} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 -220 0 1 {name=p3 lab=IREF}
C {iopin.sym} -400 -180 0 1 {name=p4 lab=VBP}
C {iopin.sym} -400 -140 0 1 {name=p5 lab=VBC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1[3:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=NA}
T {M1: input CS replica, four separate instances (own mismatch draws; layout can spread them
over the array), W=4u L=2u as the unit CS: 4 uA each.} 150 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2[3:0] l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=VBC}
C {lab_pin.sym} 20 200 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=NA}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=IREF}
T {M2: input cascode replica, four instances, W=4u L=0.5u as the unit cascode; its drain IREF
drives VBP through R1 (the input diode). Vsd 0.26 to 0.38 V against vdss 0.12 to 0.17 V.} 150 170 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=1e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=VBP}
T {R1: rppd w=1u l=2u, about 0.6 kOhm: keeps the pin node IREF apart from the gate line VBP.
It carries only gate and leakage current (nA, under 1 uV). Even with 1 pF on IREF its pole sits at
270 MHz, far above the diode loop (about 155 uS over 11 pF on VBP: 2.2 MHz).} 150 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l14 lab=IREF}
T {M8: grounded-gate NMOS clamp, W=1u L=1u. With VDD near 0 the reference still sinks 16 uA;
M8 holds IREF at about -0.5 V, so the VDD ramp starts from a bounded state.
Off in operation (Vgs = 0): 0.55 nA at slow_hot.} 150 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 0 830 0 0 {name=l16 lab=VDD}
T {C1: cap_cmim 40 x 40 um, 2.4 pF, VBP to VDD (MINUS, the bottom plate, on VDD), beside
the 8 pF of the 127 CS gates. Full-scale step kick on VBP: under 0.01 mV (quick bench).} 150 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l20 lab=ND}
T {M3: one unit-CS copy, W=4u L=2u on VBP: 4.1 to 4.2 uA into M4.
Its current depends on VBP alone: no loop through VBC.} 1150 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l21 lab=ND}
C {lab_pin.sym} 1020 200 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 170 0 0 {name=l24 lab=ND}
T {M4: NMOS diode, W=4u L=2u at 4 uA (vdss 0.12 to 0.17 V), so that M5
stays saturated with its drain at VBC, as low as 0.24 V (slow_hot).} 1150 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M5 l=2u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l25 lab=ND}
C {lab_pin.sym} 1020 400 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1020 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 370 0 0 {name=l28 lab=VBC}
T {M5: NMOS sink, three copies of M4: 11.8 to 14.3 uA from the VBC branch.
Vds = VBC: 66 mV over its vdss at slow_hot.} 1150 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M6 l=1u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l29 lab=VBC}
C {lab_pin.sym} 1020 600 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1020 570 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l32 lab=NB}
T {M6: sets the unit CS drop. Gate on VBC, Vsg about 0.8 V, so it works in triode:
Vsd 0.245 V at slow_cold, 0.31 V at slow_hot, following the unit CS vdss (0.18, 0.24 V).
W/L = 0.5 (short, for the better temperature tracking) splits the slow_hot headroom
(VDD - tail - both vdss = 129 mV) between CS (+70 mV) and cascode (+59 mV).
Three copies, 4 uA each.} 1150 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M7 l=0.5u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l33 lab=VBC}
C {lab_pin.sym} 1020 800 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1020 770 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 1020 830 0 0 {name=l36 lab=VBC}
T {M7: three unit-cascode copies (W=4u L=0.5u), diode-connected, each at the unit current,
source at VDD - Vsd(M6): VBC = VDD - Vsd(M6) - Vsg(unit cascode).} 1150 770 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=C2 model=cap_cmim w=66e-6 l=66e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l37 lab=VBC}
C {lab_pin.sym} 1000 1030 0 0 {name=l38 lab=VDD}
T {C2: cap_cmim 3 x 66 x 66 um, 19.6 pF, VBC to VDD (MINUS, the bottom plate, on VDD). Sized for the kick:
the 127 cascode gate-drain overlaps (2 fF each) couple the tails excursion into VBC; with the
1.5 pF of cascode gates, a full-scale step whose tails dip 25 to 32 mV moves VBC by
0.29 to 0.44 mV (quick bench; 11 to 14 uV per mV of tail dip). The 12 uA of M6/M7 sets how fast VBC recovers after start-up.} 1150 970 0 0 0.25 0.25 {}
