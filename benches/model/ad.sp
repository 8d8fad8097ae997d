active diode from the crest of one conduction interval to past its end

.include $ROOT/spice/ad_pass_wells.spice

.param vrail={vdd}
.param voc=1.0
.param stop=3.2m

* rail on 10 uF through a small resistance, VCC tied to it through an ammeter
vrail rail_source 0 {vrail}
rrail rail_source vr 1
cr vr 0 10u
vmeter_vcc vr vcc 0
vvdd vdd 0 {vlogic}

* transducer from the crest of its current, through the nvc; the current
* reaches zero at 2.5 ms
itr pzn source_out sin(0 {2*3.14159265359*100*100n*voc} 100 0 0 90)
vmeter_source source_out pzp 0
cp pzp pzn 100n
cpzp pzp 0 10p
cpzn pzn 0 10p

xnvc pzp pzn vnvc 0 nvc
xpass vnvc vr gate 0 body ad_pass
xpass_wells vnvc vr body 0 ad_pass_wells
xcomp vnvc vr gate on ibad vcc 0 ad_comp
xbias vcc 0 ibad ibzc bias
xls on ad_on_n vdd 0 ls_down

* zc_comp's bias input, the diode-connected device of its enabled state
xzcload ibzc ibzc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cgate gate 0 50f
cvnvc vnvc 0 100f
con on 0 10f

.ic v(pzp)={vrail+0.01} v(pzn)=0 v(vnvc)={vrail}
.option method=gear
.tran 1u {stop} 0 1u

.control
set wr_singlescale
set wr_vecnames
save v(vnvc) v(vr) v(on) i(vmeter_source)
run
wrdata ad.txt v(vnvc) v(vr) v(on) i(vmeter_source)
rusage time
.endc
.end
