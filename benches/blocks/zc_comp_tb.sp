zc_comp sign decision, sample delay and supply current
.param pz = {0.7*vdd}

vvcc vcc 0 {vdd}
vvdd vdd 0 {vlogic}

* bias cell stand-in, clamped to its rail while the cell cuts IB
vbias vbias 0 {vdd}
iib vbias ib 50n
dib ib vbias dclamp
.model dclamp d is=1e-14

* logic drive, eight flips 10 us apart
ven en_src 0 pulse(0 {vlogic} 5u 1n 1n 4u 10u 8)
ren en_src en 100
vflip flip_src 0 pulse(0 {vlogic} 2u 1n 1n 5u 10u 8)
rflip flip_src flip 100

* switch node and transducer terminal, each case steps LX 5 ns after FLIP falls
* from 10 mV on the opposite side of PZN, which leaves the comparator saturated
vpzn pzn_src 0 pwl(0 0 20.5u 0 20.505u {pz} 40.5u {pz} 40.505u 0 60.5u 0 60.505u {pz})
vlx lx_src 0 pwl(0 0 0.6u 0 0.605u -0.01 7.005u -0.01 7.01u 0.1 10.6u 0.1 10.605u 0.01 17.005u 0.01
+ 17.01u -0.1 20.6u -0.1 20.605u {pz-0.01} 27.005u {pz-0.01} 27.01u {pz+0.1} 30.6u {pz+0.1}
+ 30.605u {pz+0.01} 37.005u {pz+0.01} 37.01u {pz-0.1} 40.6u {pz-0.1} 40.605u -0.01 47.005u -0.01
+ 47.01u 0.7 50.6u 0.7 50.605u 0.01 57.005u 0.01 57.01u -0.7 60.6u -0.7 60.605u {pz-0.01}
+ 67.005u {pz-0.01} 67.01u {pz+0.7} 70.6u {pz+0.7} 70.605u {pz+0.01} 77.005u {pz+0.01} 77.01u -0.7)
rlx lx_src lx 1k
rpzn pzn_src pzn 1k

x1 lx pzn en flip sign ib vcc vdd 0 zc_comp

* wire estimates until the block is drawn, and one standard-cell input on SIGN
clx lx 0 100f
cpzn pzn 0 100f
csign sign 0 12f

.control
save v(sign) v(x1.dn) v(x1.ck) v(flip) v(vdd) vvcc#branch vvdd#branch
tran 0.2n 121u
let half = v(vdd)[0] / 2

* decisions after each sample, and again just before the next flip with EN low
let expect = vector(8)
let expect = expect - 2 * floor(expect / 2)
let expect = 1 - expect
let decided = vector(8)
let held = vector(8)
let k = 0
while k < 8
  let t_decide = 8e-6 + k * 10e-6
  let t_hold = 10.4e-6 + k * 10e-6
  meas tran s_decide find v(sign) at=$&t_decide
  meas tran s_hold find v(sign) at=$&t_hold
  let decided[k] = s_decide gt half
  let held[k] = s_hold gt half
  let k = k + 1
end
let sign_pzn0_up100 = decided[0]
let sign_pzn0_down100 = decided[1]
let sign_pzn70_up100 = decided[2]
let sign_pzn70_down100 = decided[3]
let sign_pzn0_up700 = decided[4]
let sign_pzn0_to_minus700 = decided[5]
let sign_pzn70_up700 = decided[6]
let sign_pzn70_to_minus700 = decided[7]
let sign_errors = mean(abs(decided - expect)) * 8
let hold_errors = mean(abs(held - decided)) * 8
print sign_pzn0_up100 sign_pzn0_down100 sign_pzn70_up100 sign_pzn70_down100
print sign_pzn0_up700 sign_pzn0_to_minus700 sign_pzn70_up700 sign_pzn70_to_minus700
print sign_errors hold_errors

* sample clock after FLIP falls, every flip
let delays = vector(8)
let k = 0
while k < 8
  let t_from = 6.5e-6 + k * 10e-6
  meas tran t_sample trig v(flip) val=$&half fall=1 td=$&t_from targ v(x1.ck) val=$&half rise=1 td=$&t_from
  let delays[k] = t_sample
  let k = k + 1
end
let sample_delay_ns = mean(delays) * 1e9
let sample_delay_min_ns = vecmin(delays) * 1e9
let sample_delay_max_ns = vecmax(delays) * 1e9
print sample_delay_ns sample_delay_min_ns sample_delay_max_ns

* 100 mV cases, from the middle of the LX edge to the decision at the VDD level
let resolve = vector(4)
let k = 0
while k < 4
  let t_step = 7.0075e-6 + k * 10e-6
  let t_from = 7e-6 + k * 10e-6
  meas tran t_resolve trig at=$&t_step targ v(x1.dn) val=$&half cross=1 td=$&t_from
  let resolve[k] = t_resolve
  let k = k + 1
end
let resolve_pzn0_up_ns = resolve[0] * 1e9
let resolve_pzn0_down_ns = resolve[1] * 1e9
let resolve_pzn70_up_ns = resolve[2] * 1e9
let resolve_pzn70_down_ns = resolve[3] * 1e9
let resolve_ns = vecmax(resolve) * 1e9
print resolve_pzn0_up_ns resolve_pzn0_down_ns resolve_pzn70_up_ns resolve_pzn70_down_ns resolve_ns

* supply current, enabled windows 5 to 9 us of each period, disabled from 21 us after the last flip
* because the floating tail node takes about 20 us to leak down after EN falls
let vcc_on = vector(8)
let vdd_on = vector(8)
let k = 0
while k < 8
  let t_from = 5e-6 + k * 10e-6
  let t_to = 9e-6 + k * 10e-6
  meas tran i_vcc avg vvcc#branch from=$&t_from to=$&t_to
  meas tran i_vdd avg vvdd#branch from=$&t_from to=$&t_to
  let vcc_on[k] = -i_vcc
  let vdd_on[k] = -i_vdd
  let k = k + 1
end
meas tran i_vcc avg vvcc#branch from=100u to=120u
meas tran i_vdd avg vvdd#branch from=100u to=120u
let vcc_off = -i_vcc
let vdd_off = -i_vdd
let vcc_enabled_ua = mean(vcc_on) * 1e6
let vcc_enabled_max_ua = vecmax(vcc_on) * 1e6
let vcc_disabled_na = vcc_off * 1e9
let vdd_enabled_ua = mean(vdd_on) * 1e6
let vdd_disabled_na = vdd_off * 1e9
let vcc_average_na = (mean(vcc_on) * 4.5e-6 * 200 + vcc_off * (1 - 4.5e-6 * 200)) * 1e9
print vcc_enabled_ua vcc_enabled_max_ua vcc_disabled_na vcc_average_na vdd_enabled_ua vdd_disabled_na
.endc
.end
