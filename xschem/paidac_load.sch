v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {paidac_load: the two output loads of Paidac, one rppd resistor from each output to VSS.
390 ohm each: 508 uA full scale gives 0 to 198 mV on each output (Paidac specification, Product).
rppd: 260 ohm/sq plus 70 ohm*um of contacts over w (the kit's value formula):
w = 4 um, l = 5.75 um gives 17.5 + 260 x 5.75 / 4.006 = 390.7 ohm at typical.
w = 4 um keeps 508 uA at 0.13 mA/um (limit 1.2 mA/um) and the two loads matched to
0.015 um / 4 um of width; both are drawn alike, side by side, with the same orientation.
The substrate terminal of each resistor goes to VSS.} 20 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -140 0 1 {name=p1 lab=IOP}
C {iopin.sym} -200 -100 0 1 {name=p2 lab=ION}
C {iopin.sym} -200 -60 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -60 0 0 {name=RP w=4e-6 l=5.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -90 0 0 {name=l1 lab=IOP}
C {lab_pin.sym} 100 -30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RN w=4e-6 l=5.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 0 {name=l3 lab=ION}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=VSS}
