* whole-IP bench circuit around enkflipbridge
* the including deck sets voc, phase, vrail, rhold, cr, logic_on, flip_on, code_load_on and code_bit0..5

.param cp=100n freq=100 lind=1m rind=20 cwind=10p
.param ipeak={2*3.14159265359*freq*cp*voc}
.param vbench={logic_on*vlogic}

* transducer: sine current into PZP with Cp across it, through an ammeter
* that reads positive into PZP
itr pzn source_out sin(0 {ipeak} {freq} 0 0 {phase})
vmeter_source source_out pzp 0
ccp pzp pzn {cp}

* off-chip inductor with its loss at the flip frequency (Q = 5) and its
* winding capacitance: 10 pF puts the self-resonance of 1 mH near 1.6 MHz, as
* for a small wound power inductor. It carries the ringing of L with the open
* switch's capacitance, which a bare inductor leaves to a node of no capacitance
* L is written as 1/1000 of itself with its voltage amplified 1000 times
* (elind): the same inductor, whose truncation error ngspice now judges at
* 1000 times the voltage; written as one 1 mH element, a ringing of a few
* nA held the timestep near 40 ns whenever nothing damped the tank
lind pzp lx_a {lind/1000}
elind lx_a lx_mid pzp lx_a 999
rind lx_mid lx {rind}
cwind pzp lx {cwind}

* rail held through a small resistance, with Cr, and VCC tied to it
vrail rail_source 0 {vrail}
rrail rail_source rail {rhold}
crail rail 0 {cr}
vmeter_vr vr rail 0
vmeter_vcc rail vcc 0

* logic rail and its meter
vvdd vdd_source 0 {vbench}
vmeter_vdd vdd_source vdd 0

* 1 MHz clock as a digital stream into the co-simulated logic, stopped with the logic rail
aclk clock_control clk clock_source
vclock_control clock_control 0 {logic_on}
.model clock_source d_osc(cntl_array=[0 0.4 0.6 1] freq_array=[1 1 1e6 1e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)

* controls through real source impedances
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vbench})
rrst rst_source rst_n 1k
ven en_source 0 {flip_on*vbench}
ren en_source flip_en 1k
vload load_source 0 pwl(0 0 2u 0 2.005u {code_load_on*vbench} 6u {code_load_on*vbench} 6.005u 0)
rload load_source code_load 1k
vbit0 bit0 0 {code_bit0*vbench}
vbit1 bit1 0 {code_bit1*vbench}
vbit2 bit2 0 {code_bit2*vbench}
vbit3 bit3 0 {code_bit3*vbench}
vbit4 bit4 0 {code_bit4*vbench}
vbit5 bit5 0 {code_bit5*vbench}

xdut pzp pzn lx vr vcc vdd 0 clk rst_n flip_en code_load bit0 bit1 bit2 bit3 bit4 bit5
+ code0 code1 code2 code3 code4 code5 enkflipbridge

* code outputs loaded by one gate each
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
