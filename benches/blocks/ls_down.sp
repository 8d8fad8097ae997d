ls_down delay into a logic input
vdd vdd 0 {vlogic}
vin a 0 pulse(0 {vdd} 1u 10n 10n 5u 10u)
x1 a y vdd 0 ls_down
c1 y 0 10f
.control
tran 1n 20u
meas tran tpd trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
print tpd
.endc
.end
