v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {paidac_unit: one 4 uA PMOS unit of Paidac. VDD -> MCS (gate VBP) -> MCC (gate VBC) -> TAIL -> MSP to IOP (gate SWP)
and MSN to ION (gate SWN). A switch is on with its gate at VSS, off at VDD. Every body is at VDD.
Figures from benches/blocks/paidac_unit.sp (VBP from a diode-connected W=4u L=2u copy fed by 4 uA, VBC set for CS
Vsd = vdss + 60 mV, IOP and ION held at 0.22 V):
slow_cold (ss, 1.08 V, -40 C): TAIL = 0.590 V (on-switch Vsg at 3.86 uA); VBC = VDD - 0.805 V;
margins over vdss: CS 60 mV, cascode 129 mV, switch 258 mV; rout of one unit 3.1 GOhm.
typical (tt, 1.20 V, 27 C): TAIL = 0.541 V, 3.90 uA, margins 60 / 243 / 182 mV, rout 5.8 GOhm.
Switching IOP to ION with 100 ps gate ramps crossing at 0.05 V (the falling gate leading): TAIL rises at most 32 mV
and dips 125 mV at slow_cold (149 mV at typical), the dip being the leading gate's overlap charge on TAIL.} -420 -760 0 0 0.3 0.3 {}
C {iopin.sym} -380 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -380 -430 0 1 {name=p2 lab=VBP}
C {iopin.sym} -380 -400 0 1 {name=p3 lab=VBC}
C {iopin.sym} -380 -370 0 1 {name=p4 lab=SWP}
C {iopin.sym} -380 -340 0 1 {name=p5 lab=SWN}
C {iopin.sym} -380 -310 0 1 {name=p6 lab=IOP}
C {iopin.sym} -380 -280 0 1 {name=p7 lab=ION}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MCS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MCS current source, W=4u L=2u: W*L = 8 um^2, so the kit's delvto sigma is 2.2 mV / sqrt(8) = 0.78 mV;
with gm/I = 9.7 /V at slow_cold that is 0.77 % of the unit current (0.83 % over 100 fixed-seed samples).
L = 2u keeps its output resistance high and its vdss at 0.18 V (slow_cold).} 200 -440 0 0 0.22 0.22 {}
C {lab_pin.sym} 80 -400 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 120 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -370 0 1 {name=l4 lab=CSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=MCC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MCC cascode, W=4u L=0.5u: vdss 0.12 V at slow_cold; it lifts the unit's output resistance to GOhm
and keeps the CS drain still while the switches move. Its margin is least at slow_hot: 59.0 mV in the whole DAC
with the bias and the extracted array (margins bench).} 200 -290 0 0 0.22 0.22 {}
C {lab_pin.sym} 80 -260 0 0 {name=l5 lab=VBC}
C {lab_pin.sym} 120 -290 0 1 {name=l6 lab=CSD}
C {lab_pin.sym} 120 -260 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 -230 0 1 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MSP l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l9 lab=SWP}
C {lab_pin.sym} 20 -150 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l12 lab=IOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -120 0 0 {name=MSN l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l13 lab=SWN}
C {lab_pin.sym} 260 -150 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 260 -120 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 260 -90 0 1 {name=l16 lab=ION}
T {MSP, MSN switches, W=4u L=0.3u ng=2: two 2 um fingers with the drain in the middle (the kit's even-ng junction
areas), so the output sees one shared drain and the TAIL the two outer sources. The short, wide switch keeps the
on-switch Vsg at 4 uA, which is the TAIL voltage, at 0.590 V at slow_cold (budget 0.60 V).
Capacitances at typical: switch gate seen by a driver 3.7 fF on, 5.1 fF off (10 MHz, overlaps included; the PSP
intrinsic cgg is 5.8 fF on, 2.2 fF off), 5.4 fF as full-swing charge / VDD; output 2.7 fF on, 2.0 fF off.} -100 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MCT l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 420 -430 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l20 lab=VDD}
T {MCT tail capacitor, a PMOS W=3u L=2u, gate on TAIL, source, drain and body on VDD (a MOS capacitor of 6 um^2).
A switch turning on draws its channel charge from TAIL; with about 9 fF there, TAIL dipped 159 mV (slow_hot) to
221 mV (fast_cold), as deep as the on-switch's whole saturation margin there, and the dip kicked VBC by up to
2.9 mV through the cascodes' overlap. With MCT the dip is 33 to 35 mV and the VBC kick 0.39 to 0.44 mV (step bench,
schematic, slow_cold and fast_cold); on the extracted array with the switch drive redone, 20 to 25 mV and 0.21 to
0.24 mV over the five corners (step bench).} 500 -440 0 0 0.22 0.22 {}
