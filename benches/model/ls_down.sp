ls_down trip on PZP, into the logic's input

.param vrail={vdd}

vvdd vdd 0 {vlogic}
vpzp pzp_source 0 0
rpzp pzp_source pzp 100
xls pzp pzp_low vdd 0 ls_down
xload pzp_low 0 0 vdd vdd pzp_low_logic sky130_fd_sc_hd__buf_2

* PZP swept from VSS to the rail, the trip read where PZP_LOW crosses half the logic rail
.dc vpzp 0 {vrail} 1m

.control
save v(pzp) v(pzp_low) v(vdd)
run
let half = v(vdd)[0] / 2
meas dc pzp_trip_v find v(pzp) when v(pzp_low)=$&half cross=1
rusage time
.endc
.end
