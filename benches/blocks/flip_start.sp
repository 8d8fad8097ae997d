flip_start: the first edge of a flip, and the transducer's common mode through it

.include $ROOT/spice/flip_drv_wells.spice
.include $ROOT/spice/flip_sw_wells.spice

.param width=31
.param polarity=0
.param wx={(polarity*(width+3) + (1-polarity)*width)*1e-6}
.param wn={(polarity*width + (1-polarity)*(width+3))*1e-6}
.param vcp={vdd+0.03}

* rails held through small resistances, with ammeters
vvr vrsrc 0 {vdd}
rvr vrsrc vr 0.1
vmr vr vrsw 0
cvr vr 0 100n
vvc vccsrc 0 {vdd}
rvc vccsrc vcc 0.1
vmc vcc vccdrv 0
cvc vcc 0 100n
vdd vdd 0 {vlogic}

* logic buffers behind 100 ohm
vfx flipxsrc 0 pulse(0 {vlogic} 2u 1n 1n {wx} 200u)
rfx flipxsrc flipx 100
vfn flipnsrc 0 pulse(0 {vlogic} 2u 1n 1n {wn} 200u)
rfn flipnsrc flipn 100

* floating transducer on the nvc, pads of 1 pF
cp pzp pzn 100n
xnvc pzp pzn vnvc 0 nvc
cnvc vnvc 0 2p
cpzp pzp 0 1p
cpzn pzn 0 1p

* off-chip inductor with its winding capacitance
l1 pzp lxl 1m
rl lxl lxin 20
vml lxin lx 0
cwind pzp lx 10p
clx lx 0 5p

* ammeter from pzn into the switch
vmz pzn pzsw 0
xsw lx pzsw gx gn s vrsw 0 flip_sw
xsw_wells lx pzsw s vrsw 0 flip_sw_wells
xdrv flipx flipn gx gn s vccdrv vdd 0 boot flip_drv
xdrv_wells boot s 0 flip_drv_wells

.ic v(pzp)={polarity*vcp} v(pzn)={(1-polarity)*vcp} v(lx)={polarity*vcp} v(vnvc)={vcp}
.option method=gear abstol=1e-12
.save v(vcc) v(pzp) v(pzn) v(s) v(gx) v(gn) i(vmr) i(vmz)

.control
set noaskquit

* pzn high: lx and s charge from pzn through the switch
alterparam polarity = 0
reset
tran 1n 40u 0 2n
let level10 = 0.1 * v(vcc)[0]
let level90 = 0.9 * v(vcc)[0]
let vgs = v(gn) - v(s)
meas tran kickp min v(pzp) from=1.9u to=4u
meas tran kickn min v(pzn) from=1.9u to=4u
meas tran gatefirst when vgs=0.3 rise=1
meas tran gatefull when vgs=$&level90 rise=1
meas tran slow when v(s)=$&level10 rise=1
meas tran shigh when v(s)=$&level90 rise=1
meas tran qcharge integ i(vmz) from=slow to=shigh
meas tran pznmid min v(pzn) from=4u to=40u
meas tran ivrmax max i(vmr) from=1.9u to=4u
meas tran ivrmin min i(vmr) from=1.9u to=4u
let vgsx = v(gx) - v(s)
meas tran off90 when vgsx=$&level90 fall=last
meas tran off10 when vgsx=$&level10 fall=last
let kick_min_v = min(kickp, kickn)
let gate_first_ns = (gatefirst - 2u) * 1e9
let gate_full_ns = (gatefull - 2u) * 1e9
let s_rise_ns = (shigh - slow) * 1e9
let charge_ma = qcharge / (shigh - slow) * 1e3
let vr_peak_ma = max(abs(ivrmax), abs(ivrmin)) * 1e3
let off_fall_ns = (off10 - off90) * 1e9
print kick_min_v gate_first_ns gate_full_ns s_rise_ns charge_ma vr_peak_ma off_fall_ns

* pzp high: pzp floats as the flip passes zero
alterparam polarity = 1
reset
tran 2n 40u 0 20n
meas tran pzpmid min v(pzp) from=1.9u to=40u
let mid_min_v = min(tran1.pznmid, pzpmid)
print mid_min_v
.endc
.end
