v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 0 -70 0 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VBP dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VBC dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=SWP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=SWN dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=IOP dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=ION dir=inout}
T {VDD} 5 -48 0 0 0.2 0.2 {}
T {VBP} -55 -36 0 0 0.2 0.2 {}
T {VBC} -55 -16 0 0 0.2 0.2 {}
T {SWP} -55 4 0 0 0.2 0.2 {}
T {SWN} -55 24 0 0 0.2 0.2 {}
T {IOP} 55 -16 0 1 0.2 0.2 {}
T {ION} 55 4 0 1 0.2 0.2 {}
T {@symname} -50 55 0 0 0.25 0.25 {}
T {@name} -50 -75 0 0 0.25 0.25 {}
