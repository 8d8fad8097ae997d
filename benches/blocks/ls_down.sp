ls_down delay into a logic input
vdd vdd 0 {vlogic}
vin src 0 pulse(0 {vdd} 1u 10n 10n 5u 10u)
rin src a 100
x1 a y vdd 0 ls_down

* one standard-cell input and its wire
c1 y 0 10f

.tran 1n 20u
.meas tran tfall trig v(a) val={vlogic/2} rise=1 targ v(y) val={vlogic/2} fall=1
.meas tran trise trig v(a) val={vlogic/2} fall=1 targ v(y) val={vlogic/2} rise=1
.end
