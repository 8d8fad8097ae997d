one conduction end of the rectifier alone, for mismatch samples

.include $ROOT/spice/ad_pass_wells.spice

* rail held at vdd on 10 uF, control supply tied to it
vrail rail 0 {vdd}
rrail rail vr 1
cr vr 0 10u
vcc vr vcc 0
vlogic vdd 0 {vlogic}

* rectifier, with an ammeter between the pass and the rail
xnvc pzp pzn vnvc 0 nvc
xpass vnvc vrp gate 0 body ad_pass
xpass_wells vnvc vrp body 0 ad_pass_wells
vpass vrp vr 0
xcomp vnvc vr gate on ibad vcc 0 ad_comp
xbias vcc 0 ibad ibzc bias
xls on ad_on_n vdd 0 ls_down

* zc_comp's input on ibzc, disabled
xzcload ibzc ibzc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* wire estimates
cgate gate 0 50f
cvnvc vnvc 0 100f
con on 0 10f

* transducer at Voc = 1.0 V from its crest, Cp just below the rail
itr pzn pzp sin(0 62.83u 100 0 0 90)
ccp pzp pzn 100n
.ic v(pzp)={vdd-0.03} v(pzn)=0

.option method=gear

.control
save v(on) v(vr) i(vpass)
tran 1u 3.2m
set wr_singlescale
set wr_vecnames
wrdata ad_mismatch.txt v(on) v(vr) i(vpass)
.endc
.end
