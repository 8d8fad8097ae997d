v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 0 40 0 60 {}
L 4 -20 -60 -20 -40 {}
L 4 0 -60 0 -40 {}
L 4 -20 40 -20 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=FLIPX dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=FLIPN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=GX dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=GN dir=out}
B 5 77.5 17.5 82.5 22.5 {name=S dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VCC dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=BOOT dir=inout}
T {FLIPX} -55 -26 0 0 0.15 0.15 {}
T {FLIPN} -55 -6 0 0 0.15 0.15 {}
T {GX} 55 -26 0 1 0.15 0.15 {}
T {GN} 55 -6 0 1 0.15 0.15 {}
T {S} 55 14 0 1 0.15 0.15 {}
T {VCC} -24 -36 3 1 0.15 0.15 {}
T {VDD} -4 -36 3 1 0.15 0.15 {}
T {VSS} -24 36 3 0 0.15 0.15 {}
T {BOOT} -4 36 3 0 0.15 0.15 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
