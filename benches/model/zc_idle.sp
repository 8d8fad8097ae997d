zc_comp disabled, current between LX and PZN with 4.0 V across them

.param vrail={vdd}
.param vacross=4.0

vrail rail_source 0 {vrail}
rrail rail_source vr 0.1
vmeter_vcc vr vcc 0
vvdd vdd 0 {vlogic}

* each copy has its own bias, with ad_comp's input device on IBAD
xbias1 vcc 0 ibad1 ibzc1 bias
xadload1 ibad1 ibad1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=4 nf=8 ad=17.4 as=20.3 pd=170.4 ps=200.3
xbias2 vcc 0 ibad2 ibzc2 bias
xadload2 ibad2 ibad2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=4 nf=8 ad=17.4 as=20.3 pd=170.4 ps=200.3

* EN and FLIP held low by the logic's buffers
vlogic_low logic_source 0 0
rlogic logic_source logic_low 100
xbufen logic_low 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufflip logic_low 0 0 vdd vdd flip sky130_fd_sc_hd__buf_2

* copy 1 with LX high, copy 2 with PZN high
vhigh1 lx1_source 0 {vacross}
rlx1 lx1_source lx1 1k
vlow1 pzn1_source 0 0
rpzn1 pzn1_source pzn1 1k
xzc1 lx1 pzn1 en flip sign1 ibzc1 vcc vdd 0 zc_comp
vlow2 lx2_source 0 0
rlx2 lx2_source lx2 1k
vhigh2 pzn2_source 0 {vacross}
rpzn2 pzn2_source pzn2 1k
xzc2 lx2 pzn2 en flip sign2 ibzc2 vcc vdd 0 zc_comp

clx1 lx1 0 200f
cpzn1 pzn1 0 200f
clx2 lx2 0 200f
cpzn2 pzn2 0 200f
xsignload1 sign1 0 0 vdd vdd sign_logic1 sky130_fd_sc_hd__buf_2
xsignload2 sign2 0 0 vdd vdd sign_logic2 sky130_fd_sc_hd__buf_2

* a failed operating point silently becomes a transient, so the current is
* read from a transient after the floating nodes have settled
.tran 100n 200u

.control
save vhigh1#branch vhigh2#branch vlow1#branch vlow2#branch
run
meas tran lx_high_source avg vhigh1#branch from=150u to=200u
meas tran lx_high_return avg vlow1#branch from=150u to=200u
meas tran pzn_high_source avg vhigh2#branch from=150u to=200u
meas tran pzn_high_return avg vlow2#branch from=150u to=200u
let leak_lx_high_na = -1e9 * lx_high_source
let leak_pzn_high_na = -1e9 * pzn_high_source
print leak_lx_high_na leak_pzn_high_na
rusage time
.endc
.end
