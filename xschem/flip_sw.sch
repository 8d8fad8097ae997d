v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=LX}
C {devices/iopin.sym} -200 160 0 0 {name=p2 lab=PZN}
C {devices/ipin.sym} -200 220 0 0 {name=p3 lab=GX}
C {devices/ipin.sym} -200 280 0 0 {name=p4 lab=GN}
C {devices/iopin.sym} -200 340 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -200 400 0 0 {name=p6 lab=VR}
C {devices/iopin.sym} -200 460 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=M1
L=0.5
W=3600
nf=360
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=LX}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=S}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=GX}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=S}
T {3600 um: 0.8 ohm at vr = 3.0 v, typical, so both with straps stay under 1.65 ohm} 190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 100 0 0 {name=M2
L=0.5
W=3600
nf=360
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
C {devices/lab_pin.sym} 540 130 0 1 {name=l6 lab=S}
C {devices/lab_pin.sym} 500 100 0 0 {name=l7 lab=GN}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=S}
T {3600 um: 0.8 ohm at vr = 3.0 v, typical, so both with straps stay under 1.65 ohm} 610 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 100 540 0 0 {name=D3
model=diode_pw2nd_05v5
area=1800
perim=0
spiceprefix=X
}
C {devices/lab_pin.sym} 100 570 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 100 510 0 1 {name=l22 lab=LX}
T {lx clamp to vss, 0.8 v at 60 ma, in its own guard ring} 190 520 0 0 0.2 0.2 {}
T {perimeter left out: with it, whole-ip runs stopped at lx = -0.100 v, a forward bias of fc x php of its sidewall; its 7 ff is nothing beside lx's 19 pf} 190 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 540 0 0 {name=M3
L=0.5
W=1500
nf=150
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
C {devices/lab_pin.sym} 540 510 0 1 {name=l25 lab=LX}
C {devices/lab_pin.sym} 500 540 0 0 {name=l24 lab=LX}
C {devices/lab_pin.sym} 540 570 0 1 {name=l23 lab=VR}
C {devices/lab_pin.sym} 540 540 0 1 {name=l26 lab=VSS}
T {lx clamp to vr, vr + 1.9 v at 60 ma slow. a channel, not a p+ junction, so no charge goes to the substrate} 610 520 0 0 0.2 0.2 {}
