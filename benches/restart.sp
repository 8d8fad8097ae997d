restart of flipping from reset with Cp discharged
.model flip_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flip_cal_cosim.vvp"]
.include $ROOT/spice/enkflipbridge.spice

* Voc = 1.0 V against a rail held at 3.0 V: without flips it never conducts
.param voc=1.0 phase=0 vrail=3.0 rhold=0.5 cr=1u logic_on=1 flip_on=1 code_load_on=0
.param code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=0 code_bit4=0 code_bit5=0
.include $ROOT/benches/rig/ip_bench.cir
.ic v(pzp)=0 v(pzn)=0

.control
save v(xdut.on) v(rail)
tran 20n 40m 0 2u
meas tran conducts when v(xdut.on)=2.0 rise=1
let cycles = conducts * 100
print cycles
.endc
.end
