flip_supply: the flip switch stays off while VDD or VCC is absent

.include $ROOT/spice/flip_drv_wells.spice
.include $ROOT/spice/flip_sw_wells.spice

.param vddon=1
.param vccon=1
.param vccramp=1
.param flipon=0
.param vcp={vdd+0.03}

* VR stays up so that the switch wells are biased in every case
vvr vrsrc 0 {vdd}
rvr vrsrc vr 0.1
cvr vr 0 100n
vvc vccsrc 0 pwl(0 {vdd*vccon*(1-vccramp)} 10u {vdd*vccon})
rvc vccsrc vcc 0.1
cvc vcc 0 100n
vdd vdd 0 {vlogic*vddon}

vfx flipxsrc 0 pulse(0 {vlogic*vddon*flipon} 12u 1n 1n 34u 200u)
rfx flipxsrc flipx 100
vfn flipnsrc 0 pulse(0 {vlogic*vddon*flipon} 12u 1n 1n 31u 200u)
rfn flipnsrc flipn 100

cp pzp pzn 100n
xnvc pzp pzn vnvc 0 nvc
cnvc vnvc 0 2p
cpzp pzp 0 10p
cpzn pzn 0 10p
l1 pzp lxl 1m
rl lxl lx 20
clx lx 0 5p
cs s 0 0.5p
cgx gx 0 0.3p
cgn gn 0 0.3p

xsw lx pzn gx gn s vr 0 flip_sw
xsw_wells lx pzn s vr 0 flip_sw_wells
xdrv flipx flipn gx gn s vcc vdd 0 boot flip_drv
xdrv_wells boot s 0 flip_drv_wells

.ic v(pzp)={vcp} v(pzn)=0 v(lx)={vcp} v(vnvc)={vcp}
.option method=gear abstol=1e-13
.save v(pzp) v(pzn) v(gx) v(gn) v(s)

.control
set noaskquit

* no vdd while vcc ramps up
alterparam vddon = 0
alterparam vccon = 1
alterparam vccramp = 1
alterparam flipon = 0
reset
tran 10n 50u 0 50n
let vgx = v(gx) - v(s)
let vgn = v(gn) - v(s)
let vcp = v(pzp) - v(pzn)
meas tran gx_max max vgx
meas tran gn_max max vgn
meas tran vstart find vcp at=0.5u
meas tran vend find vcp at=49u
let vgs_novdd_mv = (gx_max + gn_max + abs(gx_max - gn_max)) * 500
let dvcp_novdd_mv = abs(vend - vstart) * 1e3
print vgs_novdd_mv dvcp_novdd_mv
destroy all

* no vcc while the logic asks for a flip
alterparam vddon = 1
alterparam vccon = 0
alterparam vccramp = 0
alterparam flipon = 1
reset
tran 10n 50u 0 50n
let vgx = v(gx) - v(s)
let vgn = v(gn) - v(s)
let vcp = v(pzp) - v(pzn)
meas tran gx_max max vgx
meas tran gn_max max vgn
meas tran vstart find vcp at=0.5u
meas tran vend find vcp at=49u
let vgs_novcc_mv = (gx_max + gn_max + abs(gx_max - gn_max)) * 500
let dvcp_novcc_mv = abs(vend - vstart) * 1e3
print vgs_novcc_mv dvcp_novcc_mv
destroy all

* vcc ramps up under idle logic
alterparam vddon = 1
alterparam vccon = 1
alterparam vccramp = 1
alterparam flipon = 0
reset
tran 10n 50u 0 50n
let vgx = v(gx) - v(s)
let vgn = v(gn) - v(s)
let vcp = v(pzp) - v(pzn)
meas tran gx_max max vgx
meas tran gn_max max vgn
meas tran vstart find vcp at=0.5u
meas tran vend find vcp at=49u
let vgs_ramp_mv = (gx_max + gn_max + abs(gx_max - gn_max)) * 500
let dvcp_ramp_mv = abs(vend - vstart) * 1e3
print vgs_ramp_mv dvcp_ramp_mv
.endc
.end
