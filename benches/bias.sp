bias start-up from a 10 ms vcc ramp and from a 1 us vcc step

* copy 1: vcc ramped from 0 over 10 ms
vramp vccr 0 pwl(0 0 10m {vdd})
xramp vccr 0 ibadr ibzcr bias
vmr ibadr ibadrl 0
xloadar ibadrl ibadrl 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xloadzr ibzcr ibzcr 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* copy 2: vcc stepped at 1 ms with a 1 us edge
vstep vccs 0 pwl(0 0 1m 0 1.001m {vdd})
xstep vccs 0 ibads ibzcs bias
vms ibads ibadsl 0
xloadas ibadsl ibadsl 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xloadzs ibzcs ibzcs 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

.option method=gear

.control
save i(vmr) i(vms) i(vramp) i(vstep)
tran 2u 13m

* settled values over the last half millisecond
meas tran ifinr avg i(vmr) from=12.5m to=13m
meas tran ifins avg i(vms) from=12.5m to=13m
meas tran iccr avg i(vramp) from=12.5m to=13m

* last time each output current sat outside 10% of its settled value
* the band flag is forced low at the end, which gives every measure a fall to find
let outr = abs(i(vmr) - ifinr) gt 0.1 * abs(ifinr)
let outs = abs(i(vms) - ifins) gt 0.1 * abs(ifins)
let outr = outr * (time lt 12.99m)
let outs = outs * (time lt 12.99m)
meas tran tlastr when outr=0.5 fall=last
meas tran tlasts when outs=0.5 fall=last

let startr = 1000 * (tlastr - 10m)
let starts = 1000 * (tlasts - 1.001m)
if startr lt 0
  let startr = 0
end
if starts lt 0
  let starts = 0
end
let start_ms = startr
if starts gt startr
  let start_ms = starts
end

* a bias that never starts or never settles reads 99
if abs(ifinr) lt 5n
  let start_ms = 99
end
if abs(ifins) lt 5n
  let start_ms = 99
end
if tlastr gt 12.98m
  let start_ms = 99
end
if tlasts gt 12.98m
  let start_ms = 99
end

let ibad_na = 1e9 * ifinr
let vcc_ua = -1e6 * iccr
print start_ms startr starts ibad_na vcc_ua
.endc
.end
