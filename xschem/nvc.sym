v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -30 50 -30 50 30 -50 30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -10 -50 -10 -30 {}
L 4 -10 30 -10 50 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=PZP dir=inout}
B 5 -72.5 7.5 -67.5 12.5 {name=PZN dir=inout}
B 5 -12.5 -52.5 -7.5 -47.5 {name=VNVC dir=inout}
B 5 -12.5 47.5 -7.5 52.5 {name=VSS dir=inout}
T {PZP} -45 -16 0 0 0.15 0.15 {}
T {PZN} -45 4 0 0 0.15 0.15 {}
T {VNVC} -14 -26 3 1 0.15 0.15 {}
T {VSS} -14 26 3 0 0.15 0.15 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
