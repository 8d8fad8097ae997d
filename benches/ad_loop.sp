active-diode loop gain, broken at the pass gate with a Tian probe

.include $ROOT/spice/ad_pass_wells.spice

* rail held at vdd through the bench's 0.5 ohm on Cr, control supply tied to it
vrail rail 0 {vdd}
rrail rail vr 0.5
cr vr 0 1u
vcc vr vcc 0
vlogic vdd 0 {vlogic}

* transducer frozen as a dc current into pzp, with Cp across the nvc
itr pzn pzp dc 1u
cp pzp pzn 100n
xnvc pzp pzn vnvc 0 nvc

* loop: ad_comp drives the probe, the pass gate is its load
xbias vcc 0 ibad ibzc bias
xcomp vnvc vr gate_drive on ibad vcc 0 ad_comp
vprobe gate gate_drive dc 0 ac 0
iprobe 0 gate dc 0 ac 0
xpass vnvc vr gate 0 body ad_pass
xpass_wells vnvc vr body 0 ad_pass_wells
xls on ad_on vdd 0 ls_down

* zc_comp stand-in on ibzc
xzcload ibzc ibzc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* wire estimates between the core and the pass
cgate gate 0 50f
cnvc vnvc 0 100f

* the comparator's hysteresis has two dc states; conduction is the one meant
.nodeset v(on)={vdd}

.control
let margins = vector(2)
let currents = vector(2)
let currents[0] = 1u
let currents[1] = 60u
let regulating = 1
let k = 0
while k < 2
  let level = currents[k]
  alter itr dc = $&level

  * at a current below ON's trip point the loop relaxes instead of regulating
  op
  let on_share = v(on) / v(vcc)
  if on_share < 0.9
    echo "at $&level A ON sits at $&on_share of VCC, so the loop does not regulate there"
    let regulating = 0
  end

  * voltage injection, then current injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 100meg
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 100meg
  let v1 = {$voltage_run}.v(gate)
  let i1 = {$voltage_run}.i(vprobe)
  let v2 = v(gate)
  let i2 = i(vprobe)

  * Tian's return ratio, zero phase at dc for negative feedback
  let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  let dc_db = loop_db[0]
  let dc_deg = loop_deg[0]
  let peak_db = vecmax(loop_db)
  echo "at $&level A the loop gain is $&dc_db dB at $&dc_deg degrees at 1 Hz, and peaks at $&peak_db dB"

  * a loop whose gain never reaches unity cannot oscillate; its margin is printed as 180
  let margins[k] = 180
  if peak_db > 0
    meas ac crossing_hz when loop_db=0 fall=1
    meas ac crossing_deg find loop_deg at=crossing_hz
    let margins[k] = 180 + crossing_deg - 360 * floor((dc_deg + 180) / 360)
    echo "at $&level A the loop crosses unity at $&crossing_hz Hz"
  end
  let k = k + 1
end

let phase_margin_1u_deg = margins[0]
let phase_margin_60u_deg = margins[1]
print phase_margin_1u_deg phase_margin_60u_deg
if regulating
  let phase_margin_deg = vecmin(margins)
  print phase_margin_deg
end
.endc
.end
