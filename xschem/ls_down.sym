v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -27.5 0 {}
L 4 -27.5 -20 -27.5 20 {}
L 4 -27.5 -20 16.25 0 {}
L 4 -27.5 20 16.25 0 {}
L 4 23.75 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
A 4 20 0 3.75 360 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -20 45 0 0 0.2 0.2 {}
T {@name} -20 -55 0 0 0.2 0.2 {}
T {A} -35 -15 0 0 0.15 0.15 {}
T {Y} 28 -15 0 0 0.15 0.15 {}
