v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -80 60 -60 60 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=LX dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PZN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=FLIP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=SIGN dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=IB dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VCC dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -115 0 0 0.2 0.2 {}
T {LX} -55 -67.5 0 0 0.15 0.15 {}
T {PZN} -55 -47.5 0 0 0.15 0.15 {}
T {EN} -55 -7.5 0 0 0.15 0.15 {}
T {FLIP} -55 12.5 0 0 0.15 0.15 {}
T {SIGN} 55 -7.5 0 1 0.15 0.15 {}
T {IB} -55 52.5 0 0 0.15 0.15 {}
T {VCC} -27.5 -75 0 0 0.15 0.15 {}
T {VDD} 12.5 -75 0 0 0.15 0.15 {}
T {VSS} -7.5 62.5 0 0 0.15 0.15 {}
