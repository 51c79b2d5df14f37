v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname NU=@NU NW=@NW"
template="name=x1 NU=1 NW=0"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=inout}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=inout}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=SWP dir=inout}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=SWN dir=inout}
T {VDD} -55 -46 0 0 0.2 0.2 {}
T {VSS} -55 -26 0 0 0.2 0.2 {}
T {CLK} -55 -6 0 0 0.2 0.2 {}
T {D} -55 14 0 0 0.2 0.2 {}
T {SWP} 55 -16 0 1 0.2 0.2 {}
T {SWN} 55 4 0 1 0.2 0.2 {}
T {@symname} -50 65 0 0 0.25 0.25 {}
T {@name} -50 -80 0 0 0.25 0.25 {}
T {NU=@NU NW=@NW} -10 40 0 0 0.2 0.2 {}
