v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -40 50 -40 50 40 -50 40 -50 -40 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 50 -20 70 -20 {}
L 4 50 0 70 0 {}
L 4 -10 -60 -10 -40 {}
L 4 -10 40 -10 60 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=LX dir=inout}
B 5 67.5 -22.5 72.5 -17.5 {name=PZN dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=GX dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=GN dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=S dir=inout}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VR dir=inout}
B 5 -12.5 57.5 -7.5 62.5 {name=VSS dir=inout}
T {LX} -45 -26 0 0 0.15 0.15 {}
T {GX} -45 -6 0 0 0.15 0.15 {}
T {GN} -45 14 0 0 0.15 0.15 {}
T {PZN} 45 -26 0 1 0.15 0.15 {}
T {S} 45 -6 0 1 0.15 0.15 {}
T {VR} -14 -36 3 1 0.15 0.15 {}
T {VSS} -14 36 3 0 0.15 0.15 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
