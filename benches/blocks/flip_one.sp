flip_one: one flip of Cp through the inductor, flip_sw and flip_drv

.include $ROOT/spice/flip_drv_wells.spice
.include $ROOT/spice/flip_sw_wells.spice

.param width=28
.param polarity=1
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

* transducer and rectifier front end
cp pzp pzn 100n
xnvc pzp pzn vnvc 0 nvc
cnvc vnvc 0 2p
cpzp pzp 0 10p
cpzn pzn 0 10p

* off-chip inductor
l1 pzp lxl 1m
rl lxl lxin 20
vml lxin lx 0

* pad, comparator input and wiring
clx lx 0 5p
cs s 0 0.5p
cgx gx 0 0.3p
cgn gn 0 0.3p

xsw lx pzn gx gn s vrsw 0 flip_sw
xsw_wells lx pzn s vrsw 0 flip_sw_wells
xdrv flipx flipn gx gn s vccdrv vdd 0 boot flip_drv
xdrv_wells boot s 0 flip_drv_wells

.ic v(pzp)={polarity*vcp} v(pzn)={(1-polarity)*vcp} v(lx)={polarity*vcp} v(vnvc)={vcp}

* abstol 1e-12: with 1e-13 the first switch-off stalled at ss, 70 C with low
* resistors and capacitors; see doc/notes/flip-bench-timestep.md
.option method=gear abstol=1e-12
.save v(pzp) v(pzn) v(lx) i(vml) i(vmr) i(vmc)

.control
set noaskquit
let widths = vector(11) + 24
let etas = vector(11)
let best = 0
let bestwidth = 0
let qvr_w24_nc = 0
let k = 0

* width scan, pzp high
while k < 11
  let w = widths[k]
  alterparam polarity = 1
  alterparam width = $&w
  reset
  tran 5n 48u 0 20n
  let vcp = v(pzp) - v(pzn)
  meas tran vbefore find vcp at=1.9u
  meas tran vafter find vcp at=45.5u
  let etas[k] = abs(vafter / vbefore)
  if etas[k] > best
    let best = etas[k]
    let bestwidth = widths[k]
  end
  let eta = etas[k]
  echo width $&w us efficiency $&eta
  if k = 0
    meas tran qvr24 integ i(vmr) from=1.9u to=45.5u
    let qvr_w24_nc = qvr24 * 1e9
  end
  destroy all
  let k = k + 1
end

* figures at the best width, then the other polarity
let efficiency = best
let width_us = bestwidth
let efficiency_w24 = etas[0]
print efficiency width_us efficiency_w24 qvr_w24_nc

let pol = 1
while pol >= 0
  alterparam polarity = $&pol
  alterparam width = $&bestwidth
  reset
  tran 5n 48u 0 20n
  let vcp = v(pzp) - v(pzn)
  meas tran vbefore find vcp at=1.9u
  meas tran vafter find vcp at=45.5u
  let iabs = abs(i(vml))
  let ipk = vecmax(iabs)
  let near = iabs ge 0.99*ipk
  let rsw = abs(v(lx) - v(pzn)) / (iabs + 1e-9)
  let rpk = mean(near*rsw) / mean(near)
  meas tran qvr integ i(vmr) from=1.9u to=45.5u
  meas tran ivrmax max i(vmr) from=1.9u to=45.5u
  meas tran qvcc integ i(vmc) from=1u to=45.5u
  let eta = abs(vafter / vbefore)
  let ipeak_ma = ipk * 1e3
  let rswitch_ohm = rpk
  let qvr_nc = qvr * 1e9
  let ivr_peak_ma = ivrmax * 1e3
  let qvcc_pc = qvcc * 1e12
  if pol = 1
    print ipeak_ma rswitch_ohm qvr_nc ivr_peak_ma qvcc_pc
  else
    let efficiency_reverse = eta
    let ipeak_reverse_ma = ipeak_ma
    let rswitch_reverse_ohm = rswitch_ohm
    let qvr_reverse_nc = qvr_nc
    let ivr_peak_reverse_ma = ivr_peak_ma
    let qvcc_reverse_pc = qvcc_pc
    print efficiency_reverse ipeak_reverse_ma rswitch_reverse_ohm qvr_reverse_nc ivr_peak_reverse_ma qvcc_reverse_pc
  end
  destroy all
  let pol = pol - 1
end
.endc
.end
