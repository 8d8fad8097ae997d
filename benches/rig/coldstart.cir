* cold start from an empty rail with the logic rail off; the including deck sets voc
.model flip_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flip_cal_cosim.vvp"]
.include $ROOT/spice/enkflipbridge.spice

* Cr = 1 uF and nothing holding the rail
.param phase=0 vrail=0 rhold=1e12 cr=1u logic_on=0 flip_on=0 code_load_on=0
.param code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=0 code_bit4=0 code_bit5=0
.include $ROOT/benches/rig/ip_bench.cir
.ic v(rail)=0 v(pzp)=0 v(pzn)=0

* with every supply near zero most nodes float on junction leakage; a gmin
* of 1e-11 S (1 pA at 0.1 V) keeps the timestep from collapsing there
.option gmin=1e-11

.control
save v(rail) v(xdut.ibad)
tran 1u 80m 0 20u

* the bias has started once the active diode's reference diode carries its current
meas tran rail_up when v(rail)=1.5 rise=1
meas tran bias_up when v(xdut.ibad)=0.5 rise=1
let start_ms = 1e3 * rail_up
if bias_up gt rail_up
  let start_ms = 1e3 * bias_up
end
print start_ms
set wr_singlescale
set wr_vecnames
wrdata coldstart.txt v(rail) v(xdut.ibad)
.endc
