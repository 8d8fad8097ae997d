v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up sized 2x the pull-down for equal edges into a VDD-domain flop} 330 -290 0 0 0.2 0.2 {}
T {minimum-ish thick-oxide device, load is one adc input} 330 -150 0 0 0.2 0.2 {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} 400 -200 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 100 -400 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 100 -50 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -270 0 0 {name=M1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 280 -240 0 1 {name=l4 lab=Y}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -130 0 0 {name=M2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -130 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l6 lab=Y}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l8 lab=VSS}
