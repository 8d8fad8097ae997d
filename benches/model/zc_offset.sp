zc_comp trip of LX against PZN, PZN low and at 0.7 VR

.param vrail={vdd}

vrail rail_source 0 {vrail}
rrail rail_source vr 0.1
vmeter_vcc vr vcc 0
vvdd vdd 0 {vlogic}

* bias with ad_comp's input device on IBAD
xbias vcc 0 ibad ibzc bias
xadload ibad ibad 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=4 nf=8 ad=17.4 as=20.3 pd=170.4 ps=200.3

* enabled and tracking, FLIP high
ven en_source 0 {vlogic}
ren en_source en 100
vflip flip_source 0 {vlogic}
rflip flip_source flip 100
vpzn pzn_source 0 0
rpzn pzn_source pzn 1k
vlx lx_source 0 0
rlx lx_source lx 1k

xzc lx pzn en flip sign ibzc vcc vdd 0 zc_comp
xsignload sign 0 0 vdd vdd sign_logic sky130_fd_sc_hd__buf_2

* LX swept 40 mV either side of PZN, the trip read where the comparator's
* VDD-level output crosses half the logic rail. The dividers draw current
* through the 1 kohm source resistances, so LX - PZN is read at the pins
.control
save v(lx) v(pzn) v(xzc.dn) v(vdd) v(vcc)
dc vlx -0.04 0.04 0.25m
let half = v(vdd)[0] / 2
let across = v(lx) - v(pzn)
meas dc trip_pzn_low_v find across when v(xzc.dn)=$&half cross=1

* plots change with each analysis, so the second sweep takes its levels from variables
let pzn_high = v(vcc)[0] * 0.7
let lo = pzn_high - 0.04
let hi = pzn_high + 0.04
set pzn_high = $&pzn_high
set half = $&half
set lo = $&lo
set hi = $&hi
alter vpzn dc = $pzn_high
dc vlx $lo $hi 0.25m
let across = v(lx) - v(pzn)
meas dc trip_pzn_high_v find across when v(xzc.dn)=$half cross=1
rusage time
.endc
.end
