v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {paidac_array: the 127 units of Paidac, grouped by bit. Bit k is 2^k units (XBk, a vector instance: every unit
a separate instance with its own mismatch draw) whose switch gates go to SWPk and SWNk; every unit shares VDD, VBP,
VBC, IOP and ION. No dummies here: the layout adds them, and the substrate ring around them that VSS ties
(no device of the array is on VSS).
Figures from benches/blocks/paidac_array.sp at code 127, IOP and ION held at 0.20 V:
IOP current 495 uA at typical, 490 uA at slow_cold (diode-connected CS copies set VBP); rout of IOP 25 MOhm at
slow_cold (budget 60 kOhm); capacitance on IOP 336 fF with all switches on, 252 fF on ION with all off (typical).
Gate capacitance seen by the drivers (10 MHz, typical): 3.7 fF a unit on SWPk with its switches on, 5.1 fF on SWNk
with its switches off, so bit 6's gates load its lines with 239 fF and 328 fF, the drawn wire on top of it.} -40 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -325 0 1 {name=p20 lab=VSS}
C {iopin.sym} -300 -275 0 1 {name=p2 lab=VBP}
C {iopin.sym} -300 -250 0 1 {name=p3 lab=VBC}
C {iopin.sym} -300 -225 0 1 {name=p4 lab=SWP0}
C {iopin.sym} -300 -200 0 1 {name=p5 lab=SWP1}
C {iopin.sym} -300 -175 0 1 {name=p6 lab=SWP2}
C {iopin.sym} -300 -150 0 1 {name=p7 lab=SWP3}
C {iopin.sym} -300 -125 0 1 {name=p8 lab=SWP4}
C {iopin.sym} -300 -100 0 1 {name=p9 lab=SWP5}
C {iopin.sym} -300 -75 0 1 {name=p10 lab=SWP6}
C {iopin.sym} -300 -50 0 1 {name=p11 lab=SWN0}
C {iopin.sym} -300 -25 0 1 {name=p12 lab=SWN1}
C {iopin.sym} -300 0 0 1 {name=p13 lab=SWN2}
C {iopin.sym} -300 25 0 1 {name=p14 lab=SWN3}
C {iopin.sym} -300 50 0 1 {name=p15 lab=SWN4}
C {iopin.sym} -300 75 0 1 {name=p16 lab=SWN5}
C {iopin.sym} -300 100 0 1 {name=p17 lab=SWN6}
C {iopin.sym} -300 125 0 1 {name=p18 lab=IOP}
C {iopin.sym} -300 150 0 1 {name=p19 lab=ION}
C {paidac_unit.sym} 0 0 0 0 {name=XB0}
C {lab_pin.sym} 0 -70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -30 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -80 -10 0 0 {name=l3 lab=VBC}
C {lab_pin.sym} -80 10 0 0 {name=l4 lab=SWP0}
C {lab_pin.sym} -80 30 0 0 {name=l5 lab=SWN0}
C {lab_pin.sym} 80 -10 0 1 {name=l6 lab=IOP}
C {lab_pin.sym} 80 10 0 1 {name=l7 lab=ION}
T {bit 0: 1 unit} -50 70 0 0 0.25 0.25 {}
C {paidac_unit.sym} 260 0 0 0 {name=XB1[1:0]}
C {lab_pin.sym} 260 -70 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 180 -30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 180 -10 0 0 {name=l10 lab=VBC}
C {lab_pin.sym} 180 10 0 0 {name=l11 lab=SWP1}
C {lab_pin.sym} 180 30 0 0 {name=l12 lab=SWN1}
C {lab_pin.sym} 340 -10 0 1 {name=l13 lab=IOP}
C {lab_pin.sym} 340 10 0 1 {name=l14 lab=ION}
T {bit 1: 2 units} 210 70 0 0 0.25 0.25 {}
C {paidac_unit.sym} 520 0 0 0 {name=XB2[3:0]}
C {lab_pin.sym} 520 -70 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 440 -30 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 440 -10 0 0 {name=l17 lab=VBC}
C {lab_pin.sym} 440 10 0 0 {name=l18 lab=SWP2}
C {lab_pin.sym} 440 30 0 0 {name=l19 lab=SWN2}
C {lab_pin.sym} 600 -10 0 1 {name=l20 lab=IOP}
C {lab_pin.sym} 600 10 0 1 {name=l21 lab=ION}
T {bit 2: 4 units} 470 70 0 0 0.25 0.25 {}
C {paidac_unit.sym} 780 0 0 0 {name=XB3[7:0]}
C {lab_pin.sym} 780 -70 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 700 -30 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 700 -10 0 0 {name=l24 lab=VBC}
C {lab_pin.sym} 700 10 0 0 {name=l25 lab=SWP3}
C {lab_pin.sym} 700 30 0 0 {name=l26 lab=SWN3}
C {lab_pin.sym} 860 -10 0 1 {name=l27 lab=IOP}
C {lab_pin.sym} 860 10 0 1 {name=l28 lab=ION}
T {bit 3: 8 units} 730 70 0 0 0.25 0.25 {}
C {paidac_unit.sym} 1040 0 0 0 {name=XB4[15:0]}
C {lab_pin.sym} 1040 -70 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 960 -30 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 960 -10 0 0 {name=l31 lab=VBC}
C {lab_pin.sym} 960 10 0 0 {name=l32 lab=SWP4}
C {lab_pin.sym} 960 30 0 0 {name=l33 lab=SWN4}
C {lab_pin.sym} 1120 -10 0 1 {name=l34 lab=IOP}
C {lab_pin.sym} 1120 10 0 1 {name=l35 lab=ION}
T {bit 4: 16 units} 990 70 0 0 0.25 0.25 {}
C {paidac_unit.sym} 1300 0 0 0 {name=XB5[31:0]}
C {lab_pin.sym} 1300 -70 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 1220 -10 0 0 {name=l38 lab=VBC}
C {lab_pin.sym} 1220 10 0 0 {name=l39 lab=SWP5}
C {lab_pin.sym} 1220 30 0 0 {name=l40 lab=SWN5}
C {lab_pin.sym} 1380 -10 0 1 {name=l41 lab=IOP}
C {lab_pin.sym} 1380 10 0 1 {name=l42 lab=ION}
T {bit 5: 32 units} 1250 70 0 0 0.25 0.25 {}
C {paidac_unit.sym} 1560 0 0 0 {name=XB6[63:0]}
C {lab_pin.sym} 1560 -70 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1480 -30 0 0 {name=l44 lab=VBP}
C {lab_pin.sym} 1480 -10 0 0 {name=l45 lab=VBC}
C {lab_pin.sym} 1480 10 0 0 {name=l46 lab=SWP6}
C {lab_pin.sym} 1480 30 0 0 {name=l47 lab=SWN6}
C {lab_pin.sym} 1640 -10 0 1 {name=l48 lab=IOP}
C {lab_pin.sym} 1640 10 0 1 {name=l49 lab=ION}
T {bit 6: 64 units} 1510 70 0 0 0.25 0.25 {}
