active diode over the end of one conduction interval

.include $ROOT/spice/ad_pass_wells.spice

* rail held at vdd on 10 uF, control supply tied to it through an ammeter
vrail rail 0 {vdd}
rrail rail vr 1
cr vr 0 10u
vcc vr vcc 0
vlogic vdd 0 {vlogic}

* core, with ammeters on the pass and on the comparator's own vr and vnvc pins
xbias vcc 0 ibad ibzc bias
xcomp vnvcc vrc gate on ibad vcc 0 ad_comp
vcompn vnvc vnvcc 0
vcompr vr vrc 0
xpass vnvc vrp gate 0 body ad_pass
xpass_wells vnvc vrp body 0 ad_pass_wells
vpass vrp vr 0

* next stage on ON: the input of a thick-oxide inverter on the logic rail, as in ls_down
xlsp ad_on on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsn ad_on on 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zc_comp stand-in on ibzc
xzcload ibzc ibzc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* transducer behind the nvc: 62.8 uA peak at 100 Hz from its crest, Cp across it
xnvc pzp pzn vnvc 0 nvc
itr pzn pzp sin(0 62.8u 100 0 0 90)
cp pzp pzn 100n
.ic v(pzp)={vdd-0.03} v(pzn)=0 v(vnvc)={vdd-0.03}

.option method=gear

.control
save v(vnvc) v(vr) v(on) i(vpass) i(vcc) i(vcompr) i(vcompn)
tran 1u 3.2m

* forward and reverse charge through the pass, and supply currents averaged over the run
let ifwd = i(vpass) * (i(vpass) gt 0)
let irev = -i(vpass) * (i(vpass) lt 0)
meas tran qfwd integ ifwd from=0 to=3.2m
meas tran qrev integ irev from=0 to=3.2m
meas tran ivcc avg i(vcc) from=0 to=3.2m
meas tran icompr avg i(vcompr) from=0 to=3.2m
meas tran icompn avg i(vcompn) from=0 to=3.2m

* on pulses and the held threshold, on a 1 us grid
linearize v(on) v(vnvc) v(vr)
let reverse_charge_pct = 100 * tran1.qrev / tran1.qfwd
let forward_nc = 1e9 * tran1.qfwd
let vcc_ua = 1e6 * tran1.ivcc
let comp_vr_ua = 1e6 * tran1.icompr
let comp_vnvc_ua = 1e6 * tran1.icompn
let vhalf = mean(v(vr)) / 2
let onhigh = v(on) gt vhalf
let count = length(onhigh)
let k = 1
let ad_pulses = 0
let ontime = 0
let vdsum = 0
let vdmax = -1
while k < count
  if onhigh[k] > onhigh[k - 1]
    let ad_pulses = ad_pulses + 1
  end
  if onhigh[k] > 0
    let ontime = ontime + 1
    let vd = v(vnvc)[k] - v(vr)[k]
    let vdsum = vdsum + vd
    if vd > vdmax
      let vdmax = vd
    end
  end
  let k = k + 1
end

* how early on falls before the current zero at 2.5 ms
* a guard edge at the end catches on stuck high
let threshold_mv = 0
let threshold_max_mv = 0
let off_lead_us = 0
if ontime > 0
  let threshold_mv = 1000 * vdsum / ontime
  let threshold_max_mv = 1000 * vdmax
  let onguard = v(on) - 10 * (time gt 3.19m)
  meas tran toff when onguard=$&vhalf fall=last
  let off_lead_us = 1e6 * (2.5m - toff)
end

print reverse_charge_pct ad_pulses threshold_mv threshold_max_mv off_lead_us vcc_ua comp_vr_ua comp_vnvc_ua forward_nc
.endc
.end
