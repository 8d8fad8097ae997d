one PZP-high flip of Cp through the inductor, flip_sw and flip_drv

.include $ROOT/spice/ad_pass_wells.spice
.include $ROOT/spice/flip_drv_wells.spice
.include $ROOT/spice/flip_sw_wells.spice

.param vrail={vdd}
.param width=40
.param stop=38

* rail on Cr through a small resistance, VCC tied to it
vrail rail_source 0 {vrail}
rrail rail_source vr 0.1
cr vr 0 100n
vmeter_vcc vr vcc 0
vvdd vdd 0 {vlogic}

* logic outputs through the top level's buffers: the switch is commanded on
* at 2 us, the downstream device (PZN side) opens after the width and the
* other 3 us later; the comparator is enabled from 2 us before FLIP falls
vflipx flipx_source 0 pulse(0 {vlogic} 2u 1n 1n {(width+3)*1u} 200u)
rflipx flipx_source flipx_logic 100
xbufflipx flipx_logic 0 0 vdd vdd flipx sky130_fd_sc_hd__buf_2
vflipn flipn_source 0 pulse(0 {vlogic} 2u 1n 1n {width*1u} 200u)
rflipn flipn_source flipn_logic 100
xbufflipn flipn_logic 0 0 vdd vdd flipn sky130_fd_sc_hd__buf_2
vflip flip_source 0 pulse(0 {vlogic} 2u 1n 1n {width*1u} 200u)
rflip flip_source flip_logic 100
xbufflip flip_logic 0 0 vdd vdd flip sky130_fd_sc_hd__buf_2
ven en_source 0 pulse(0 {vlogic} {width*1u} 1n 1n 4u 200u)
ren en_source en_logic 100
xbufen en_logic 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* transducer and the ip's blocks as the top level connects them
cp pzp pzn 100n
xnvc pzp pzn vnvc 0 nvc
xpass vnvc vr gate 0 body ad_pass
xpass_wells vnvc vr body 0 ad_pass_wells
xcomp vnvc vr gate on ibad vcc 0 ad_comp
xbias vcc 0 ibad ibzc bias
xzc lx pzn en flip sign ibzc vcc vdd 0 zc_comp
xsignload sign 0 0 vdd vdd sign_logic sky130_fd_sc_hd__buf_2
xdrv flipx flipn gx gn s vcc vdd 0 boot flip_drv
xdrv_wells boot s 0 flip_drv_wells
xsw lx pzn gx gn s vr 0 flip_sw
xsw_wells lx pzn s vr 0 flip_sw_wells

* wire loads as in the top level
cgate gate 0 50f
cvnvc vnvc 0 100f
con on 0 10f
clx lx 0 200f
cs s 0 200f

* the inductor is written as L/1000 with 999 times its voltage added, so that
* ngspice judges its truncation error at the full voltage, as in the whole-IP rig
lind pzp lx_a 1u
elind lx_a lx_mid pzp lx_a 999
rind lx_mid lx 20
cwind pzp lx 10p

* abstol 1e-11: while VNVC follows PZN up, ad_comp's floating nodes are pumped
* above VR, and in the body-diode tail at 4.0 V Newton then took about 20
* iterations a step; with 1e-12 the early flip ran twice as long for the same
* figures to five digits. blockparams.py repeats a collapsed run at 1e-12
.ic v(pzp)={vrail} v(pzn)=0 v(lx)={vrail} v(vnvc)={vrail}
.option method=gear abstol=1e-11
.tran 5n {stop*1u} 0 20n

.control
set wr_singlescale
set wr_vecnames
save v(pzp) v(pzn) v(lx) v(vr) lind#branch
run
wrdata flip.txt v(pzp) v(pzn) v(lx) v(vr) lind#branch
rusage time
.endc
.end
