zc_comp PZN-high flip after a PZP-high flip
.param pz = {0.7*vdd}

vvcc vcc 0 {vdd}
vvdd vdd 0 {vlogic}

* bias cell stand-in, clamped to its rail while the cell cuts IB
vbias vbias 0 {vdd}
iib vbias ib 50n
dib ib vbias dclamp
.model dclamp d is=1e-14

* four flips 10 us apart, EN rises 2 us before FLIP falls and falls 2 us after
ven en_src 0 pulse(0 {vlogic} 3u 1n 1n 4u 10u 4)
ren en_src en 100
vflip flip_src 0 pulse(0 {vlogic} 0.5u 1n 1n 4.5u 10u 4)
rflip flip_src flip 100

* odd flips are PZP-high (PZN at 0.7 VR, LX ends 0.7 V above it) and set SIGN to 1,
* even flips are PZN-high (LX 54 mV below PZN at 0 V, then LX at -0.48 V and PZN at +0.18 V)
* PZN moves 5 ns after LX so that the two sources never share a breakpoint
vlx lx_src 0 pwl(0 {pz+0.05} 5.005u {pz+0.05} 5.01u {pz+0.7} 7u {pz+0.67} 8u {pz+0.67} 8.1u -0.054
+ 15.005u -0.054 15.01u -0.48 17u -0.45 18u -0.45 18.1u {pz+0.05}
+ 25.005u {pz+0.05} 25.01u {pz+0.7} 27u {pz+0.67} 28u {pz+0.67} 28.1u -0.054
+ 35.005u -0.054 35.01u -0.48 37u -0.45 38u -0.45)
vpzn pzn_src 0 pwl(0 {pz} 8.2u {pz} 8.3u 0 15.01u 0 15.015u 0.18 17u 0.16 18.2u 0.16 18.3u {pz}
+ 28.2u {pz} 28.3u 0 35.01u 0 35.015u 0.18 37u 0.16)
rlx lx_src lx 1k
rpzn pzn_src pzn 1k

x1 lx pzn en flip sign ib vcc vdd 0 zc_comp

* wire estimates until the block is drawn, and the sign input of the logic
clx lx 0 100f
cpzn pzn 0 100f
xload sign sign_b vdd 0 ls_down

.control
save v(sign) v(vdd) vvcc#branch
+ v(x1.dn) v(x1.ck) v(x1.o1) v(x1.o2) v(x1.o3) v(x1.alx) v(x1.apz) v(x1.tail) v(x1.d1) v(x1.foot) v(lx) v(pzn) v(flip) v(en)
tran 0.2n 40u
let half = v(vdd)[0] / 2

* sign 1 us after each sample and just before the next flip, with EN low
meas tran s1 find v(sign) at=6u
meas tran s1_hold find v(sign) at=10.4u
meas tran s2 find v(sign) at=16u
meas tran s2_hold find v(sign) at=20.4u
meas tran s3 find v(sign) at=26u
meas tran s4 find v(sign) at=36u
meas tran s4_hold find v(sign) at=39.9u
let sign_pzp_high = s1 gt half
let sign_pzp_high_held = s1_hold gt half
let sign_pzn_high = s2 gt half
let sign_pzn_high_held = s2_hold gt half
let sign_pzp_high_again = s3 gt half
let sign_pzn_high_again = s4 gt half
let sign_errors = (1 - sign_pzp_high) + (1 - sign_pzp_high_held) + sign_pzn_high + sign_pzn_high_held + (1 - sign_pzp_high_again) + sign_pzn_high_again
print sign_pzp_high sign_pzp_high_held sign_pzn_high sign_pzn_high_held sign_pzp_high_again sign_pzn_high_again sign_errors

* comparator decision at the level-down output just before the sample
meas tran dn_before find v(x1.dn) at=14.9u
meas tran dn_sample find v(x1.dn) at=15.14u
let comparator_pzn_high_before = dn_before lt half
let comparator_pzn_high_at_sample = dn_sample lt half
print comparator_pzn_high_before comparator_pzn_high_at_sample

meas tran i_vcc avg vvcc#branch from=14u to=17u
let vcc_enabled_ua = -i_vcc * 1e6
print vcc_enabled_ua
.endc
.end
