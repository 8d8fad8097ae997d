zc_comp decision on 100 mV LX steps after FLIP falls, PZN high and low

.param vrail={vdd}
.param pz={0.7*vrail}

* rail, VCC tied to it
vrail rail_source 0 {vrail}
rrail rail_source vr 0.1
cr vr 0 100n
vmeter_vcc vr vcc 0
vvdd vdd 0 {vlogic}

* bias with ad_comp's input device on IBAD
xbias vcc 0 ibad ibzc bias
xadload ibad ibad 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=4 nf=8 ad=17.4 as=20.3 pd=170.4 ps=200.3

* logic outputs through the top level's buffers, four flips 10 us apart
vflip flip_source 0 pulse(0 {vlogic} 2u 1n 1n 5u 10u 4)
rflip flip_source flip_logic 100
xbufflip flip_logic 0 0 vdd vdd flip sky130_fd_sc_hd__buf_2
ven en_source 0 pulse(0 {vlogic} 5u 1n 1n 4u 10u 4)
ren en_source en_logic 100
xbufen en_logic 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* PZN sits at 0.7 VR for the first two flips and at VSS for the last two; LX
* waits 10 mV on the far side of PZN and steps about 10 ns after FLIP falls, down
* in the first and third flip and up in the second and fourth. LX moves 0.1 us
* after PZN so that the two sources never share a breakpoint
vpzn pzn_source 0 pwl(0 {pz} 20.5u {pz} 20.505u 0)
vlx lx_source 0 pwl(0 {pz+0.01} 7.01u {pz+0.01} 7.015u {pz-0.1} 10.6u {pz-0.1} 10.605u {pz-0.01}
+ 17.01u {pz-0.01} 17.015u {pz+0.1} 20.6u {pz+0.1} 20.605u 0.01 27.01u 0.01 27.015u -0.1
+ 30.6u -0.1 30.605u -0.01 37.01u -0.01 37.015u 0.1)
rlx lx_source lx 1k
rpzn pzn_source pzn 1k

xzc lx pzn en flip sign ibzc vcc vdd 0 zc_comp

* pin and wire loads, and the logic's input on SIGN
clx lx 0 200f
cpzn pzn 0 200f
xsignload sign 0 0 vdd vdd sign_logic sky130_fd_sc_hd__buf_2

.option method=gear
.tran 1n 40u 0 10n

.control
set wr_singlescale
set wr_vecnames
save v(flip) v(sign) v(vdd) v(lx) v(pzn)
run
wrdata zc.txt v(flip) v(sign) v(vdd) v(lx) v(pzn)
rusage time
.endc
.end
