v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=FLIPX}
C {devices/ipin.sym} -200 160 0 0 {name=p2 lab=FLIPN}
C {devices/opin.sym} -200 220 0 0 {name=p3 lab=GX}
C {devices/opin.sym} -200 280 0 0 {name=p4 lab=GN}
C {devices/iopin.sym} -200 340 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -200 400 0 0 {name=p6 lab=VCC}
C {devices/iopin.sym} -200 460 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 520 0 0 {name=p8 lab=VSS}
C {devices/iopin.sym} -200 580 0 0 {name=p9 lab=BOOT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 100 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=NOR1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=FLIPX}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {idle nor} 190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 100 0 0 {name=M2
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
C {devices/lab_pin.sym} 540 70 0 1 {name=l5 lab=NOR1}
C {devices/lab_pin.sym} 540 130 0 1 {name=l6 lab=IDLE}
C {devices/lab_pin.sym} 500 100 0 0 {name=l7 lab=FLIPN}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=VDD}
T {idle nor} 610 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 100 0 0 {name=M3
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
C {devices/lab_pin.sym} 960 70 0 1 {name=l9 lab=IDLE}
C {devices/lab_pin.sym} 960 130 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 0 {name=l11 lab=FLIPX}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 lab=VSS}
T {idle nor} 1030 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 100 0 0 {name=M4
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
C {devices/lab_pin.sym} 1380 70 0 1 {name=l13 lab=IDLE}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l15 lab=FLIPN}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l16 lab=VSS}
T {idle nor} 1450 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 320 0 0 {name=M5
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
C {devices/lab_pin.sym} 120 290 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 120 350 0 1 {name=l18 lab=ANY}
C {devices/lab_pin.sym} 80 320 0 0 {name=l19 lab=IDLE}
C {devices/lab_pin.sym} 120 320 0 1 {name=l20 lab=VDD}
T {any flip} 190 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 320 0 0 {name=M6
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
C {devices/lab_pin.sym} 540 290 0 1 {name=l21 lab=ANY}
C {devices/lab_pin.sym} 540 350 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 500 320 0 0 {name=l23 lab=IDLE}
C {devices/lab_pin.sym} 540 320 0 1 {name=l24 lab=VSS}
T {any flip} 610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 320 0 0 {name=M7
L=8
W=0.42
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
C {devices/lab_pin.sym} 960 290 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 960 350 0 1 {name=l26 lab=DLY}
C {devices/lab_pin.sym} 920 320 0 0 {name=l27 lab=ANY}
C {devices/lab_pin.sym} 960 320 0 1 {name=l28 lab=VDD}
T {starved, the clamp returns about 300 ns after the last gate} 1030 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 320 0 0 {name=M8
L=8
W=0.42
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
C {devices/lab_pin.sym} 1380 290 0 1 {name=l29 lab=DLY}
C {devices/lab_pin.sym} 1380 350 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l31 lab=ANY}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l32 lab=VSS}
T {starved, ends the set window} 1450 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 540 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 1 {name=l33 lab=DLY}
C {devices/lab_pin.sym} 100 570 0 1 {name=l34 lab=VSS}
T {0.2 pf delay load} 190 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 540 0 0 {name=M9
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
C {devices/lab_pin.sym} 540 510 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 540 570 0 1 {name=l36 lab=ANYD}
C {devices/lab_pin.sym} 500 540 0 0 {name=l37 lab=DLY}
C {devices/lab_pin.sym} 540 540 0 1 {name=l38 lab=VDD}
T {delayed any} 610 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 540 0 0 {name=M10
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
C {devices/lab_pin.sym} 960 510 0 1 {name=l39 lab=ANYD}
C {devices/lab_pin.sym} 960 570 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 920 540 0 0 {name=l41 lab=DLY}
C {devices/lab_pin.sym} 960 540 0 1 {name=l42 lab=VSS}
T {delayed any} 1030 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 540 0 0 {name=M11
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
C {devices/lab_pin.sym} 1380 510 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l44 lab=IDLED}
C {devices/lab_pin.sym} 1340 540 0 0 {name=l45 lab=ANYD}
C {devices/lab_pin.sym} 1380 540 0 1 {name=l46 lab=VDD}
T {set window end} 1450 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 760 0 0 {name=M12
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
C {devices/lab_pin.sym} 120 730 0 1 {name=l47 lab=IDLED}
C {devices/lab_pin.sym} 120 790 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 80 760 0 0 {name=l49 lab=ANYD}
C {devices/lab_pin.sym} 120 760 0 1 {name=l50 lab=VSS}
T {set window end} 190 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 760 0 0 {name=M13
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
C {devices/lab_pin.sym} 540 730 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 540 790 0 1 {name=l52 lab=NOR2}
C {devices/lab_pin.sym} 500 760 0 0 {name=l53 lab=ANY}
C {devices/lab_pin.sym} 540 760 0 1 {name=l54 lab=VDD}
T {clamp nor, off fast and on late} 610 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 760 0 0 {name=M14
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
C {devices/lab_pin.sym} 960 730 0 1 {name=l55 lab=NOR2}
C {devices/lab_pin.sym} 960 790 0 1 {name=l56 lab=CLAMP}
C {devices/lab_pin.sym} 920 760 0 0 {name=l57 lab=ANYD}
C {devices/lab_pin.sym} 960 760 0 1 {name=l58 lab=VDD}
T {clamp nor} 1030 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 760 0 0 {name=M15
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
C {devices/lab_pin.sym} 1380 730 0 1 {name=l59 lab=CLAMP}
C {devices/lab_pin.sym} 1380 790 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1340 760 0 0 {name=l61 lab=ANY}
C {devices/lab_pin.sym} 1380 760 0 1 {name=l62 lab=VSS}
T {clamp nor} 1450 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 980 0 0 {name=M16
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
C {devices/lab_pin.sym} 120 950 0 1 {name=l63 lab=CLAMP}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 80 980 0 0 {name=l65 lab=ANYD}
C {devices/lab_pin.sym} 120 980 0 1 {name=l66 lab=VSS}
T {clamp nor} 190 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 980 0 0 {name=M74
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
C {devices/lab_pin.sym} 540 950 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l68 lab=CLAMPB}
C {devices/lab_pin.sym} 500 980 0 0 {name=l69 lab=CLAMP}
C {devices/lab_pin.sym} 540 980 0 1 {name=l70 lab=VDD}
T {clamp released} 610 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 980 0 0 {name=M75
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
C {devices/lab_pin.sym} 960 950 0 1 {name=l71 lab=CLAMPB}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 920 980 0 0 {name=l73 lab=CLAMP}
C {devices/lab_pin.sym} 960 980 0 1 {name=l74 lab=VSS}
T {clamp released} 1030 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 980 0 0 {name=M17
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
C {devices/lab_pin.sym} 1380 950 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l76 lab=FXB}
C {devices/lab_pin.sym} 1340 980 0 0 {name=l77 lab=FLIPX}
C {devices/lab_pin.sym} 1380 980 0 1 {name=l78 lab=VDD}
T {reset drive x} 1450 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1200 0 0 {name=M18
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
C {devices/lab_pin.sym} 120 1170 0 1 {name=l79 lab=FXB}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l81 lab=FLIPX}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l82 lab=VSS}
T {reset drive x} 190 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1200 0 0 {name=M19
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
C {devices/lab_pin.sym} 540 1170 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l84 lab=FNB}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l85 lab=FLIPN}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l86 lab=VDD}
T {reset drive n} 610 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 1200 0 0 {name=M20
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
C {devices/lab_pin.sym} 960 1170 0 1 {name=l87 lab=FNB}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l89 lab=FLIPN}
C {devices/lab_pin.sym} 960 1200 0 1 {name=l90 lab=VSS}
T {reset drive n} 1030 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 1200 0 0 {name=M21
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l91 lab=S}
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l93 lab=CLAMP}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l94 lab=VSS}
T {holds s at vss while boot recharges} 1450 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1420 0 0 {name=M22
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 120 1390 0 1 {name=l95 lab=VCC}
C {devices/lab_pin.sym} 120 1450 0 1 {name=l96 lab=BOOT}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l97 lab=CHG}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l98 lab=BOOT}
T {charge switch, well on boot} 190 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1420 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} 520 1390 0 1 {name=l99 lab=BOOT}
C {devices/lab_pin.sym} 520 1450 0 1 {name=l100 lab=S}
T {233 pf, 20x the 11.4 pf switch gates} 610 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1640 0 0 {name=M23
L=20
W=0.42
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
C {devices/lab_pin.sym} 120 1610 0 1 {name=l105 lab=VCC}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l106 lab=H1}
C {devices/lab_pin.sym} 80 1640 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 120 1640 0 1 {name=l108 lab=VCC}
T {weak pull-up, 0.3 ua while flipping} 190 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1640 0 0 {name=M24
L=20
W=0.42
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
C {devices/lab_pin.sym} 540 1610 0 1 {name=l109 lab=H1}
C {devices/lab_pin.sym} 540 1670 0 1 {name=l110 lab=H2}
C {devices/lab_pin.sym} 500 1640 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 540 1640 0 1 {name=l112 lab=VCC}
T {weak pull-up} 610 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 1640 0 0 {name=M25
L=20
W=0.42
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
C {devices/lab_pin.sym} 960 1610 0 1 {name=l113 lab=H2}
C {devices/lab_pin.sym} 960 1670 0 1 {name=l114 lab=H3}
C {devices/lab_pin.sym} 920 1640 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 960 1640 0 1 {name=l116 lab=VCC}
T {weak pull-up} 1030 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 1640 0 0 {name=M26
L=20
W=0.42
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
C {devices/lab_pin.sym} 1380 1610 0 1 {name=l117 lab=H3}
C {devices/lab_pin.sym} 1380 1670 0 1 {name=l118 lab=HOLD}
C {devices/lab_pin.sym} 1340 1640 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1380 1640 0 1 {name=l120 lab=VCC}
T {weak pull-up} 1450 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1860 0 0 {name=M27
L=1
W=0.42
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
C {devices/lab_pin.sym} 120 1830 0 1 {name=l121 lab=HOLD}
C {devices/lab_pin.sym} 120 1890 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l123 lab=FLIPX}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l124 lab=VSS}
T {hold released while flipping} 190 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1860 0 0 {name=M28
L=1
W=0.42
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
C {devices/lab_pin.sym} 540 1830 0 1 {name=l125 lab=HOLD}
C {devices/lab_pin.sym} 540 1890 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 500 1860 0 0 {name=l127 lab=FLIPN}
C {devices/lab_pin.sym} 540 1860 0 1 {name=l128 lab=VSS}
T {hold released while flipping} 610 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 1860 0 0 {name=M30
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1830 0 1 {name=l129 lab=QXB}
C {devices/lab_pin.sym} 960 1890 0 1 {name=l130 lab=SETX}
C {devices/lab_pin.sym} 920 1860 0 0 {name=l131 lab=FLIPX}
C {devices/lab_pin.sym} 960 1860 0 1 {name=l132 lab=VSS}
T {set, overrides the latch pull-up} 1030 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 1860 0 0 {name=M31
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1830 0 1 {name=l133 lab=SETX}
C {devices/lab_pin.sym} 1380 1890 0 1 {name=l134 lab=SETX2}
C {devices/lab_pin.sym} 1340 1860 0 0 {name=l135 lab=IDLED}
C {devices/lab_pin.sym} 1380 1860 0 1 {name=l136 lab=VSS}
T {set only inside the window} 1450 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 2080 0 0 {name=M42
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2050 0 1 {name=l137 lab=SETX2}
C {devices/lab_pin.sym} 120 2110 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l139 lab=CLAMPB}
C {devices/lab_pin.sym} 120 2080 0 1 {name=l140 lab=VSS}
T {set only once s is released} 190 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2080 0 0 {name=M32
L=1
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
C {devices/lab_pin.sym} 540 2050 0 1 {name=l141 lab=QX}
C {devices/lab_pin.sym} 540 2110 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l143 lab=FXB}
C {devices/lab_pin.sym} 540 2080 0 1 {name=l144 lab=VSS}
T {reset, 3x the latch pull-up} 610 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 2080 0 0 {name=M33
L=4
W=0.42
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
C {devices/lab_pin.sym} 960 2050 0 1 {name=l145 lab=QX}
C {devices/lab_pin.sym} 960 2110 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 920 2080 0 0 {name=l147 lab=HOLD}
C {devices/lab_pin.sym} 960 2080 0 1 {name=l148 lab=VSS}
T {holds off without vdd} 1030 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 2080 0 0 {name=M34
L=2
W=0.42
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
C {devices/lab_pin.sym} 1380 2050 0 1 {name=l149 lab=BOOT}
C {devices/lab_pin.sym} 1380 2110 0 1 {name=l150 lab=QX}
C {devices/lab_pin.sym} 1340 2080 0 0 {name=l151 lab=QXB}
C {devices/lab_pin.sym} 1380 2080 0 1 {name=l152 lab=BOOT}
T {weak latch pull-up} 1450 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 2300 0 0 {name=M35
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
C {devices/lab_pin.sym} 120 2270 0 1 {name=l153 lab=QX}
C {devices/lab_pin.sym} 120 2330 0 1 {name=l154 lab=S}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l155 lab=QXB}
C {devices/lab_pin.sym} 120 2300 0 1 {name=l156 lab=S}
T {latch, clamps q at s on reset} 190 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2300 0 0 {name=M36
L=2
W=0.42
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
C {devices/lab_pin.sym} 540 2270 0 1 {name=l157 lab=BOOT}
C {devices/lab_pin.sym} 540 2330 0 1 {name=l158 lab=QXB}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l159 lab=QX}
C {devices/lab_pin.sym} 540 2300 0 1 {name=l160 lab=BOOT}
T {weak latch pull-up} 610 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 2300 0 0 {name=M37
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
C {devices/lab_pin.sym} 960 2270 0 1 {name=l161 lab=QXB}
C {devices/lab_pin.sym} 960 2330 0 1 {name=l162 lab=S}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l163 lab=QX}
C {devices/lab_pin.sym} 960 2300 0 1 {name=l164 lab=S}
T {latch, clamps qb at s on set} 1030 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 2300 0 0 {name=M38
L=0.5
W=4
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
C {devices/lab_pin.sym} 1380 2270 0 1 {name=l165 lab=BOOT}
C {devices/lab_pin.sym} 1380 2330 0 1 {name=l166 lab=AX}
C {devices/lab_pin.sym} 1340 2300 0 0 {name=l167 lab=QX}
C {devices/lab_pin.sym} 1380 2300 0 1 {name=l168 lab=BOOT}
T {predriver} 1450 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 2520 0 0 {name=M39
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2490 0 1 {name=l169 lab=AX}
C {devices/lab_pin.sym} 120 2550 0 1 {name=l170 lab=S}
C {devices/lab_pin.sym} 80 2520 0 0 {name=l171 lab=QX}
C {devices/lab_pin.sym} 120 2520 0 1 {name=l172 lab=S}
T {predriver} 190 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2520 0 0 {name=M40
L=0.5
W=80
nf=8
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
C {devices/lab_pin.sym} 540 2490 0 1 {name=l173 lab=BOOT}
C {devices/lab_pin.sym} 540 2550 0 1 {name=l174 lab=GX}
C {devices/lab_pin.sym} 500 2520 0 0 {name=l175 lab=PGX}
C {devices/lab_pin.sym} 540 2520 0 1 {name=l176 lab=BOOT}
T {full drive once s has risen, 8.1 pc in 20 ns} 610 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 2520 0 0 {name=M41
L=0.5
W=40
nf=4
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
C {devices/lab_pin.sym} 960 2490 0 1 {name=l177 lab=GX}
C {devices/lab_pin.sym} 960 2550 0 1 {name=l178 lab=S}
C {devices/lab_pin.sym} 920 2520 0 0 {name=l179 lab=AX}
C {devices/lab_pin.sym} 960 2520 0 1 {name=l180 lab=S}
T {gate off within 3 ns of the input} 1030 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 2520 0 0 {name=M50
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2490 0 1 {name=l181 lab=QNB}
C {devices/lab_pin.sym} 1380 2550 0 1 {name=l182 lab=SETN}
C {devices/lab_pin.sym} 1340 2520 0 0 {name=l183 lab=FLIPN}
C {devices/lab_pin.sym} 1380 2520 0 1 {name=l184 lab=VSS}
T {set, overrides the latch pull-up} 1450 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 2740 0 0 {name=M51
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2710 0 1 {name=l185 lab=SETN}
C {devices/lab_pin.sym} 120 2770 0 1 {name=l186 lab=SETN2}
C {devices/lab_pin.sym} 80 2740 0 0 {name=l187 lab=IDLED}
C {devices/lab_pin.sym} 120 2740 0 1 {name=l188 lab=VSS}
T {set only inside the window} 190 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2740 0 0 {name=M62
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2710 0 1 {name=l189 lab=SETN2}
C {devices/lab_pin.sym} 540 2770 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 500 2740 0 0 {name=l191 lab=CLAMPB}
C {devices/lab_pin.sym} 540 2740 0 1 {name=l192 lab=VSS}
T {set only once s is released} 610 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 2740 0 0 {name=M52
L=1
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
C {devices/lab_pin.sym} 960 2710 0 1 {name=l193 lab=QN}
C {devices/lab_pin.sym} 960 2770 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 920 2740 0 0 {name=l195 lab=FNB}
C {devices/lab_pin.sym} 960 2740 0 1 {name=l196 lab=VSS}
T {reset, 3x the latch pull-up} 1030 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 2740 0 0 {name=M53
L=4
W=0.42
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
C {devices/lab_pin.sym} 1380 2710 0 1 {name=l197 lab=QN}
C {devices/lab_pin.sym} 1380 2770 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 1340 2740 0 0 {name=l199 lab=HOLD}
C {devices/lab_pin.sym} 1380 2740 0 1 {name=l200 lab=VSS}
T {holds off without vdd} 1450 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 2960 0 0 {name=M54
L=2
W=0.42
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
C {devices/lab_pin.sym} 120 2930 0 1 {name=l201 lab=BOOT}
C {devices/lab_pin.sym} 120 2990 0 1 {name=l202 lab=QN}
C {devices/lab_pin.sym} 80 2960 0 0 {name=l203 lab=QNB}
C {devices/lab_pin.sym} 120 2960 0 1 {name=l204 lab=BOOT}
T {weak latch pull-up} 190 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2960 0 0 {name=M55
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
C {devices/lab_pin.sym} 540 2930 0 1 {name=l205 lab=QN}
C {devices/lab_pin.sym} 540 2990 0 1 {name=l206 lab=S}
C {devices/lab_pin.sym} 500 2960 0 0 {name=l207 lab=QNB}
C {devices/lab_pin.sym} 540 2960 0 1 {name=l208 lab=S}
T {latch, clamps q at s on reset} 610 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 2960 0 0 {name=M56
L=2
W=0.42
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
C {devices/lab_pin.sym} 960 2930 0 1 {name=l209 lab=BOOT}
C {devices/lab_pin.sym} 960 2990 0 1 {name=l210 lab=QNB}
C {devices/lab_pin.sym} 920 2960 0 0 {name=l211 lab=QN}
C {devices/lab_pin.sym} 960 2960 0 1 {name=l212 lab=BOOT}
T {weak latch pull-up} 1030 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 2960 0 0 {name=M57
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
C {devices/lab_pin.sym} 1380 2930 0 1 {name=l213 lab=QNB}
C {devices/lab_pin.sym} 1380 2990 0 1 {name=l214 lab=S}
C {devices/lab_pin.sym} 1340 2960 0 0 {name=l215 lab=QN}
C {devices/lab_pin.sym} 1380 2960 0 1 {name=l216 lab=S}
T {latch, clamps qb at s on set} 1450 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 3180 0 0 {name=M58
L=0.5
W=4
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
C {devices/lab_pin.sym} 120 3150 0 1 {name=l217 lab=BOOT}
C {devices/lab_pin.sym} 120 3210 0 1 {name=l218 lab=AN}
C {devices/lab_pin.sym} 80 3180 0 0 {name=l219 lab=QN}
C {devices/lab_pin.sym} 120 3180 0 1 {name=l220 lab=BOOT}
T {predriver} 190 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3180 0 0 {name=M59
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 3150 0 1 {name=l221 lab=AN}
C {devices/lab_pin.sym} 540 3210 0 1 {name=l222 lab=S}
C {devices/lab_pin.sym} 500 3180 0 0 {name=l223 lab=QN}
C {devices/lab_pin.sym} 540 3180 0 1 {name=l224 lab=S}
T {predriver} 610 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 3180 0 0 {name=M60
L=0.5
W=80
nf=8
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
C {devices/lab_pin.sym} 960 3150 0 1 {name=l225 lab=BOOT}
C {devices/lab_pin.sym} 960 3210 0 1 {name=l226 lab=GN}
C {devices/lab_pin.sym} 920 3180 0 0 {name=l227 lab=PGN}
C {devices/lab_pin.sym} 960 3180 0 1 {name=l228 lab=BOOT}
T {full drive once s has risen, 8.1 pc in 20 ns} 1030 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 3180 0 0 {name=M61
L=0.5
W=40
nf=4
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
C {devices/lab_pin.sym} 1380 3150 0 1 {name=l229 lab=GN}
C {devices/lab_pin.sym} 1380 3210 0 1 {name=l230 lab=S}
C {devices/lab_pin.sym} 1340 3180 0 0 {name=l231 lab=AN}
C {devices/lab_pin.sym} 1380 3180 0 1 {name=l232 lab=S}
T {gate off within 3 ns of the input} 1450 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 3400 0 0 {name=M70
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 3370 0 1 {name=l233 lab=BOOT}
C {devices/lab_pin.sym} 120 3430 0 1 {name=l234 lab=CHG}
C {devices/lab_pin.sym} 80 3400 0 0 {name=l235 lab=QXB}
C {devices/lab_pin.sym} 120 3400 0 1 {name=l236 lab=BOOT}
T {charge off while either gate is on} 190 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3400 0 0 {name=M71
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 3370 0 1 {name=l237 lab=BOOT}
C {devices/lab_pin.sym} 540 3430 0 1 {name=l238 lab=CHG}
C {devices/lab_pin.sym} 500 3400 0 0 {name=l239 lab=QNB}
C {devices/lab_pin.sym} 540 3400 0 1 {name=l240 lab=BOOT}
T {charge off while either gate is on} 610 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 3400 0 0 {name=M72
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
C {devices/lab_pin.sym} 960 3370 0 1 {name=l241 lab=CHG}
C {devices/lab_pin.sym} 960 3430 0 1 {name=l242 lab=C1N}
C {devices/lab_pin.sym} 920 3400 0 0 {name=l243 lab=QXB}
C {devices/lab_pin.sym} 960 3400 0 1 {name=l244 lab=S}
T {charge when both are off} 1030 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 3400 0 0 {name=M73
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
C {devices/lab_pin.sym} 1380 3370 0 1 {name=l245 lab=C1N}
C {devices/lab_pin.sym} 1380 3430 0 1 {name=l246 lab=S}
C {devices/lab_pin.sym} 1340 3400 0 0 {name=l247 lab=QNB}
C {devices/lab_pin.sym} 1380 3400 0 1 {name=l248 lab=S}
T {charge when both are off} 1450 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3620 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3590 0 1 {name=l249 lab=QXB}
C {devices/lab_pin.sym} 100 3650 0 1 {name=l250 lab=BOOT}
T {0.2 pf holds qxb through a long solver step as the set window closes} 190 3600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3620 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 3590 0 1 {name=l251 lab=QNB}
C {devices/lab_pin.sym} 520 3650 0 1 {name=l252 lab=BOOT}
T {0.2 pf holds qnb through a long solver step as the set window closes} 610 3600 0 0 0.2 0.2 {}
T {S to VSS through 6 x 49k: holds the switch sources while the logic rail is off, when M21 cannot; at most VR / 294k during a flip} 100 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 140 3900 0 0 {name=RS1
W=1.41
L=216.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 140 3870 0 1 {name=l300 lab=S}
C {devices/lab_pin.sym} 140 3930 0 1 {name=l301 lab=SR1}
C {devices/lab_pin.sym} 120 3900 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 3900 0 0 {name=RS2
W=1.41
L=216.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 440 3870 0 1 {name=l303 lab=SR1}
C {devices/lab_pin.sym} 440 3930 0 1 {name=l304 lab=SR2}
C {devices/lab_pin.sym} 420 3900 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 3900 0 0 {name=RS3
W=1.41
L=216.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 740 3870 0 1 {name=l306 lab=SR2}
C {devices/lab_pin.sym} 740 3930 0 1 {name=l307 lab=SR3}
C {devices/lab_pin.sym} 720 3900 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 3900 0 0 {name=RS4
W=1.41
L=216.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1040 3870 0 1 {name=l309 lab=SR3}
C {devices/lab_pin.sym} 1040 3930 0 1 {name=l310 lab=SR4}
C {devices/lab_pin.sym} 1020 3900 0 0 {name=l311 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1340 3900 0 0 {name=RS5
W=1.41
L=216.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1340 3870 0 1 {name=l312 lab=SR4}
C {devices/lab_pin.sym} 1340 3930 0 1 {name=l313 lab=SR5}
C {devices/lab_pin.sym} 1320 3900 0 0 {name=l314 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 3900 0 0 {name=RS6
W=1.41
L=216.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1640 3870 0 1 {name=l315 lab=SR5}
C {devices/lab_pin.sym} 1640 3930 0 1 {name=l316 lab=VSS}
C {devices/lab_pin.sym} 1620 3900 0 0 {name=l317 lab=VSS}
T {49k unit of the 294k hold} 170 3890 0 0 0.2 0.2 {}
T {49k unit of the 294k hold} 470 3890 0 0 0.2 0.2 {}
T {49k unit of the 294k hold} 770 3890 0 0 0.2 0.2 {}
T {49k unit of the 294k hold} 1070 3890 0 0 0.2 0.2 {}
T {49k unit of the 294k hold} 1370 3890 0 0 0.2 0.2 {}
T {49k unit of the 294k hold} 1670 3890 0 0 0.2 0.2 {}
T {gentle turn-on, gx} 100 4000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 4100 0 0 {name=MWX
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
C {devices/lab_pin.sym} 120 4070 0 1 {name=l4001 lab=BOOT}
C {devices/lab_pin.sym} 120 4130 0 1 {name=l4002 lab=WX}
C {devices/lab_pin.sym} 80 4100 0 0 {name=l4003 lab=AX}
C {devices/lab_pin.sym} 120 4100 0 1 {name=l4004 lab=BOOT}
T {weak pull-up switch} 190 4080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 4100 0 0 {name=RWX
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 4070 0 1 {name=l4005 lab=GX}
C {devices/lab_pin.sym} 520 4130 0 1 {name=l4006 lab=WX}
C {devices/lab_pin.sym} 500 4100 0 0 {name=l4007 lab=S}
T {100k, about 20 ua into the gate: the switch's miller plateau then charges lx and s at under 1 ma} 610 4080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 4320 0 0 {name=RDX
L=360
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 4290 0 1 {name=l4008 lab=AX}
C {devices/lab_pin.sym} 100 4350 0 1 {name=l4009 lab=DX}
C {devices/lab_pin.sym} 80 4320 0 0 {name=l4010 lab=S}
T {400k with cd, about 400 ns} 190 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 4320 0 0 {name=CDX model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 4290 0 1 {name=l4011 lab=DX}
C {devices/lab_pin.sym} 520 4350 0 1 {name=l4012 lab=S}
T {1.3 pf delay} 610 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 4540 0 0 {name=MIPX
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 4510 0 1 {name=l4013 lab=BOOT}
C {devices/lab_pin.sym} 120 4570 0 1 {name=l4014 lab=EX}
C {devices/lab_pin.sym} 80 4540 0 0 {name=l4015 lab=DX}
C {devices/lab_pin.sym} 120 4540 0 1 {name=l4016 lab=BOOT}
T {delay inverter} 190 4520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 4540 0 0 {name=MINX
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 540 4510 0 1 {name=l4017 lab=EX}
C {devices/lab_pin.sym} 540 4570 0 1 {name=l4018 lab=S}
C {devices/lab_pin.sym} 500 4540 0 0 {name=l4019 lab=DX}
C {devices/lab_pin.sym} 540 4540 0 1 {name=l4020 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 4100 0 0 {name=MAPX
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
C {devices/lab_pin.sym} 960 4070 0 1 {name=l4021 lab=BOOT}
C {devices/lab_pin.sym} 960 4130 0 1 {name=l4022 lab=PGX}
C {devices/lab_pin.sym} 920 4100 0 0 {name=l4023 lab=QX}
C {devices/lab_pin.sym} 960 4100 0 1 {name=l4024 lab=BOOT}
T {strong stage nand: off at once when q falls} 1030 4080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 4100 0 0 {name=MBPX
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
C {devices/lab_pin.sym} 1380 4070 0 1 {name=l4025 lab=BOOT}
C {devices/lab_pin.sym} 1380 4130 0 1 {name=l4026 lab=PGX}
C {devices/lab_pin.sym} 1340 4100 0 0 {name=l4027 lab=EX}
C {devices/lab_pin.sym} 1380 4100 0 1 {name=l4028 lab=BOOT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 4320 0 0 {name=MANX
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 4290 0 1 {name=l4029 lab=PGX}
C {devices/lab_pin.sym} 960 4350 0 1 {name=l4030 lab=NGX}
C {devices/lab_pin.sym} 920 4320 0 0 {name=l4031 lab=QX}
C {devices/lab_pin.sym} 960 4320 0 1 {name=l4032 lab=S}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 4320 0 0 {name=MBNX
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 4290 0 1 {name=l4033 lab=NGX}
C {devices/lab_pin.sym} 1380 4350 0 1 {name=l4034 lab=S}
C {devices/lab_pin.sym} 1340 4320 0 0 {name=l4035 lab=EX}
C {devices/lab_pin.sym} 1380 4320 0 1 {name=l4036 lab=S}
T {gentle turn-on, gn} 100 4700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 4800 0 0 {name=MWN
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
C {devices/lab_pin.sym} 120 4770 0 1 {name=l4037 lab=BOOT}
C {devices/lab_pin.sym} 120 4830 0 1 {name=l4038 lab=WN}
C {devices/lab_pin.sym} 80 4800 0 0 {name=l4039 lab=AN}
C {devices/lab_pin.sym} 120 4800 0 1 {name=l4040 lab=BOOT}
T {weak pull-up switch} 190 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 4800 0 0 {name=RWN
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 4770 0 1 {name=l4041 lab=GN}
C {devices/lab_pin.sym} 520 4830 0 1 {name=l4042 lab=WN}
C {devices/lab_pin.sym} 500 4800 0 0 {name=l4043 lab=S}
T {100k, about 20 ua into the gate: the switch's miller plateau then charges lx and s at under 1 ma} 610 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 5020 0 0 {name=RDN
L=360
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 4990 0 1 {name=l4044 lab=AN}
C {devices/lab_pin.sym} 100 5050 0 1 {name=l4045 lab=DN}
C {devices/lab_pin.sym} 80 5020 0 0 {name=l4046 lab=S}
T {400k with cd, about 400 ns} 190 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 5020 0 0 {name=CDN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 4990 0 1 {name=l4047 lab=DN}
C {devices/lab_pin.sym} 520 5050 0 1 {name=l4048 lab=S}
T {1.3 pf delay} 610 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 5240 0 0 {name=MIPN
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 5210 0 1 {name=l4049 lab=BOOT}
C {devices/lab_pin.sym} 120 5270 0 1 {name=l4050 lab=EN}
C {devices/lab_pin.sym} 80 5240 0 0 {name=l4051 lab=DN}
C {devices/lab_pin.sym} 120 5240 0 1 {name=l4052 lab=BOOT}
T {delay inverter} 190 5220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 5240 0 0 {name=MINN
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 540 5210 0 1 {name=l4053 lab=EN}
C {devices/lab_pin.sym} 540 5270 0 1 {name=l4054 lab=S}
C {devices/lab_pin.sym} 500 5240 0 0 {name=l4055 lab=DN}
C {devices/lab_pin.sym} 540 5240 0 1 {name=l4056 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 4800 0 0 {name=MAPN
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
C {devices/lab_pin.sym} 960 4770 0 1 {name=l4057 lab=BOOT}
C {devices/lab_pin.sym} 960 4830 0 1 {name=l4058 lab=PGN}
C {devices/lab_pin.sym} 920 4800 0 0 {name=l4059 lab=QN}
C {devices/lab_pin.sym} 960 4800 0 1 {name=l4060 lab=BOOT}
T {strong stage nand: off at once when q falls} 1030 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 4800 0 0 {name=MBPN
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
C {devices/lab_pin.sym} 1380 4770 0 1 {name=l4061 lab=BOOT}
C {devices/lab_pin.sym} 1380 4830 0 1 {name=l4062 lab=PGN}
C {devices/lab_pin.sym} 1340 4800 0 0 {name=l4063 lab=EN}
C {devices/lab_pin.sym} 1380 4800 0 1 {name=l4064 lab=BOOT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 5020 0 0 {name=MANN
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 4990 0 1 {name=l4065 lab=PGN}
C {devices/lab_pin.sym} 960 5050 0 1 {name=l4066 lab=NGN}
C {devices/lab_pin.sym} 920 5020 0 0 {name=l4067 lab=QN}
C {devices/lab_pin.sym} 960 5020 0 1 {name=l4068 lab=S}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 5020 0 0 {name=MBNN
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 4990 0 1 {name=l4069 lab=NGN}
C {devices/lab_pin.sym} 1380 5050 0 1 {name=l4070 lab=S}
C {devices/lab_pin.sym} 1340 5020 0 0 {name=l4071 lab=EN}
C {devices/lab_pin.sym} 1380 5020 0 1 {name=l4072 lab=S}
