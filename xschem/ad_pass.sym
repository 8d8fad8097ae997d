v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 4 50 -40 50 40 {}
L 4 -70 -20 -50 -20 {}
T {VNVC} -45 -26 0 0 0.15 0.15 {}
L 4 -70 0 -50 0 {}
T {GATE} -45 -6 0 0 0.15 0.15 {}
L 4 -70 20 -50 20 {}
T {VSS} -45 14 0 0 0.15 0.15 {}
L 4 50 -20 70 -20 {}
T {VR} 45 -26 0 1 0.15 0.15 {}
L 4 50 0 70 0 {}
T {BODY} 45 -6 0 1 0.15 0.15 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=VNVC dir=inout}
B 5 67.5 -22.5 72.5 -17.5 {name=VR dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=GATE dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=VSS dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=BODY dir=inout}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -75 0 0 0.2 0.2 {}
