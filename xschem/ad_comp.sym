v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 -50 60 50 60 {}
L 4 -50 -60 -50 60 {}
L 4 50 -60 50 60 {}
L 4 -70 -40 -50 -40 {}
T {VNVC} -45 -46 0 0 0.15 0.15 {}
L 4 -70 -20 -50 -20 {}
T {VR} -45 -26 0 0 0.15 0.15 {}
L 4 -70 0 -50 0 {}
T {IB} -45 -6 0 0 0.15 0.15 {}
L 4 -70 20 -50 20 {}
T {VCC} -45 14 0 0 0.15 0.15 {}
L 4 -70 40 -50 40 {}
T {VSS} -45 34 0 0 0.15 0.15 {}
L 4 50 -40 70 -40 {}
T {GATE} 45 -46 0 1 0.15 0.15 {}
L 4 50 -20 70 -20 {}
T {ON} 45 -26 0 1 0.15 0.15 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=VNVC dir=inout}
B 5 -72.5 -22.5 -67.5 -17.5 {name=VR dir=inout}
B 5 67.5 -42.5 72.5 -37.5 {name=GATE dir=out}
B 5 67.5 -22.5 72.5 -17.5 {name=ON dir=out}
B 5 -72.5 -2.5 -67.5 2.5 {name=IB dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=VCC dir=inout}
B 5 -72.5 37.5 -67.5 42.5 {name=VSS dir=inout}
T {@symname} -50 85 0 0 0.2 0.2 {}
T {@name} -50 -95 0 0 0.2 0.2 {}
