v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 -50 30 50 30 {}
L 4 -50 -30 -50 30 {}
L 4 50 -30 50 30 {}
L 4 -70 -10 -50 -10 {}
T {VCC} -45 -16 0 0 0.15 0.15 {}
L 4 -70 10 -50 10 {}
T {VSS} -45 4 0 0 0.15 0.15 {}
L 4 50 -10 70 -10 {}
T {IBAD} 45 -16 0 1 0.15 0.15 {}
L 4 50 10 70 10 {}
T {IBZC} 45 4 0 1 0.15 0.15 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=VCC dir=inout}
B 5 -72.5 7.5 -67.5 12.5 {name=VSS dir=inout}
B 5 67.5 -12.5 72.5 -7.5 {name=IBAD dir=out}
B 5 67.5 7.5 72.5 12.5 {name=IBZC dir=out}
T {@symname} -50 55 0 0 0.2 0.2 {}
T {@name} -50 -65 0 0 0.2 0.2 {}
