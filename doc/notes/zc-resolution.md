# zc_comp: slow decision after the offset upsizing

The larger input pair added about 200 fF of gate capacitance to each divider tap, whose source resistance is 40 kohm, and the larger devices loaded the first-stage output. The 100 mV decision took 62 ns at the typical corner and 80 ns at the slow corner with VR = 1.5 V, against the 50 ns limit.

A MIM capacitor of 4.5 um x 4.5 um now bridges the upper 200 kohm of each divider, so the divider passes the step at once and the resistors only set the settled ratio. The tail current rose from 2 uA to 4 uA, the pair and the loads were split into fingers to shrink their drain area on the first-stage output, and the second-stage NMOS was reduced to 2 um / 0.5 um to cut its Miller capacitance. The 100 mV decision now takes 27 to 35 ns at the three corners and at VR = 1.5, 3.0 and 4.0 V.
