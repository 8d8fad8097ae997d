nvc drop at a steady transducer current into the active diode and the rail

.include $ROOT/spice/ad_pass_wells.spice

.param vrail={vdd}
.param current=126u

* rail on Cr through a small resistance, VCC tied to it
vrail rail_source 0 {vrail}
rrail rail_source vr 1
cr vr 0 10u
vmeter_vcc vr vcc 0

* transducer current into pzp, without Cp, so that the drop settles at once
itr pzn pzp {current}
cpzp pzp 0 10p
cpzn pzn 0 10p

xnvc pzp pzn vnvc 0 nvc
xpass vnvc vr gate 0 body ad_pass
xpass_wells vnvc vr body 0 ad_pass_wells
xcomp vnvc vr gate on ibad vcc 0 ad_comp
xbias vcc 0 ibad ibzc bias

* zc_comp's bias input, the diode-connected device of its enabled state
xzcload ibzc ibzc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cgate gate 0 50f
cvnvc vnvc 0 100f
con on 0 10f

* start in the polarity that the current drives, or the latch may settle reversed
.ic v(pzp)={vrail+0.03} v(pzn)=0 v(vnvc)={vrail+0.01}
.option method=gear
.tran 10n 20u

.control
run
meas tran vpzp find v(pzp) at=19u
meas tran vpzn find v(pzn) at=19u
meas tran vnvc find v(vnvc) at=19u
let nvc_drop_v = vpzp - vpzn - vnvc
let nvc_current_a = @itr[dc]
print nvc_drop_v nvc_current_a
rusage time
.endc
.end
