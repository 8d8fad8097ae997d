control current drawn from the rail between flips, switch off

.include $ROOT/spice/ad_pass_wells.spice
.include $ROOT/spice/flip_drv_wells.spice
.include $ROOT/spice/flip_sw_wells.spice

.param vrail={vdd}
.param share=0.5

* rail held through a small resistance, VCC tied to it through an ammeter
vrail rail_source 0 {vrail}
rrail rail_source vr 0.1
vmeter_vcc vr vcc 0
vvdd vdd 0 {vlogic}

* transducer frozen between conduction intervals, Cp holding a share of VR
cp pzp pzn 100n
cpzp pzp 0 10p
cpzn pzn 0 10p
lind pzp lx_a 1u
elind lx_a lx_mid pzp lx_a 999
rind lx_mid lx 20
cwind pzp lx 10p

* the ip's blocks as the top level connects them
xnvc pzp pzn vnvc 0 nvc
xpass vnvc vr gate 0 body ad_pass
xpass_wells vnvc vr body 0 ad_pass_wells
xcomp vnvc vr gate on ibad vcc 0 ad_comp
xbias vcc 0 ibad ibzc bias
xdrv flipx flipn gx gn s vcc vdd 0 boot flip_drv
xdrv_wells boot s 0 flip_drv_wells
xsw lx pzn gx gn s vr 0 flip_sw
xsw_wells lx pzn s vr 0 flip_sw_wells
xzc lx pzn en flip sign ibzc vcc vdd 0 zc_comp
xlson on ad_on_n vdd 0 ls_down
xlspzp pzp pzp_low vdd 0 ls_down

* logic outputs held low through the top level's buffers
vlogic_low logic_source 0 0
rlogic logic_source logic_low 100
xbufflipx logic_low 0 0 vdd vdd flipx sky130_fd_sc_hd__buf_2
xbufflipn logic_low 0 0 vdd vdd flipn sky130_fd_sc_hd__buf_2
xbufflip logic_low 0 0 vdd vdd flip sky130_fd_sc_hd__buf_2
xbufen logic_low 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* wire loads as in the top level
cgate gate 0 50f
cvnvc vnvc 0 100f
con on 0 10f
clx lx 0 200f
cs s 0 200f

.ic v(pzp)={share*vrail} v(pzn)=0
.option method=gear
.tran 1u 60u 0 1u

.control
save vrail#branch vmeter_vcc#branch v(pzp) v(pzn)
run
meas tran rail_current avg vrail#branch from=30u to=60u
meas tran vcc_current avg vmeter_vcc#branch from=30u to=60u
let control_ua = -1e6 * rail_current
let vcc_pin_ua = 1e6 * vcc_current
print control_ua vcc_pin_ua
rusage time
.endc
.end
