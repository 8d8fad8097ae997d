zc_comp input offset
.param pz = {0.7*vdd}

vvcc vcc 0 {vdd}
vvdd vdd 0 {vlogic}
vbias vbias 0 {vdd}
iib vbias ib 50n
dib ib vbias dclamp
.model dclamp d is=1e-14

ven en 0 {vlogic}
vflip flip 0 {vlogic}
vpzn pzn 0 0
vlx lx 0 0

x1 lx pzn en flip sign ib vcc vdd 0 zc_comp

* LX swept 80 mV either side of PZN, the trip read where the level-down output crosses mid-rail
.control
save v(lx) v(x1.dn) v(vdd) v(vcc)
dc vlx -0.08 0.08 0.25m
let half = v(vdd)[0] / 2
let pzn_high = v(vcc)[0] * 0.7
meas dc trip_low find v(lx) when v(x1.dn)=$&half cross=1
let offset_pzn0_mv = trip_low * 1000
print offset_pzn0_mv
set pzn_high = $&pzn_high
set half = $&half
let lo = pzn_high - 0.08
let hi = pzn_high + 0.08
set lo = $&lo
set hi = $&hi

* plots change with each analysis, so the second sweep takes its levels from variables
alter vpzn dc = $pzn_high
dc vlx $lo $hi 0.25m
meas dc trip_high find v(lx) when v(x1.dn)=$half cross=1
let offset_pzn70_mv = (trip_high - $pzn_high) * 1000
print offset_pzn70_mv
.endc
.end
