v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=VNVC}
C {devices/iopin.sym} 40 -660 0 0 {name=p2 lab=VR}
C {devices/ipin.sym} 40 -620 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} 40 -580 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} 40 -540 0 0 {name=p5 lab=BODY}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -500 0 0 {name=MP1
L=0.5
W=300
nf=30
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=VNVC}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l3 lab=VR}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l4 lab=BODY}
T {10 um fingers, about 27 ohm with the gate at vss} 360 -520 0 0 0.2 0.2 {}
T {body switches: the well follows the higher of vnvc and vr} 300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -250 0 0 {name=MB1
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l5 lab=VNVC}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l6 lab=VR}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l7 lab=BODY}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l8 lab=BODY}
T {small, carries only well current} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -250 0 0 {name=MB2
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
C {devices/lab_pin.sym} 720 -280 0 1 {name=l9 lab=VR}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l10 lab=VNVC}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l11 lab=BODY}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l12 lab=BODY}
T {mirror image of the other switch} 760 -270 0 0 0.2 0.2 {}
