v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=PZP}
C {devices/iopin.sym} -200 160 0 0 {name=p2 lab=PZN}
C {devices/iopin.sym} -200 220 0 0 {name=p3 lab=VNVC}
C {devices/iopin.sym} -200 280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=M1
L=0.5
W=60
nf=6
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=PZP}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=PZN}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
T {11 mv at 126 ua with 1.5 v drive, slow cold} 190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 100 0 0 {name=M2
L=0.5
W=60
nf=6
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
C {devices/lab_pin.sym} 540 70 0 1 {name=l5 lab=PZN}
C {devices/lab_pin.sym} 540 130 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 500 100 0 0 {name=l7 lab=PZP}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
T {11 mv at 126 ua with 1.5 v drive, slow cold} 610 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 320 0 0 {name=M3
L=0.5
W=200
nf=20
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
C {devices/lab_pin.sym} 120 290 0 1 {name=l9 lab=VNVC}
C {devices/lab_pin.sym} 120 350 0 1 {name=l10 lab=PZP}
C {devices/lab_pin.sym} 80 320 0 0 {name=l11 lab=PZN}
C {devices/lab_pin.sym} 120 320 0 1 {name=l12 lab=VNVC}
T {14 mv at 126 ua with 1.5 v drive, slow cold} 190 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 320 0 0 {name=M4
L=0.5
W=200
nf=20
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
C {devices/lab_pin.sym} 540 290 0 1 {name=l13 lab=VNVC}
C {devices/lab_pin.sym} 540 350 0 1 {name=l14 lab=PZN}
C {devices/lab_pin.sym} 500 320 0 0 {name=l15 lab=PZP}
C {devices/lab_pin.sym} 540 320 0 1 {name=l16 lab=VNVC}
T {14 mv at 126 ua with 1.5 v drive, slow cold} 610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 540 0 0 {name=CBAL model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 1 {name=l17 lab=PZP}
C {devices/lab_pin.sym} 100 570 0 1 {name=l18 lab=VSS}
T {10.9 pf balances the capacitance of pzn, lx and s, so neither terminal floats below -0.3 v as a flip passes zero} 190 520 0 0 0.2 0.2 {}
