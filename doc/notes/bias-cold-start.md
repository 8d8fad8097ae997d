# bias: slow start at VCC = 0.9 V, slow corner

At the slow corner and 0 C the bias has a running state at VCC = 0.9 V (IBAD 12.7 nA at DC), but it takes about 6 ms to reach it after a 1 us step and does not reach it within 3 ms of the end of a 10 ms ramp. Every PMOS is below its threshold there, so the start-up device gives only a few nA into a PMOS gate node of about 8 pF.

Halving the mirror widths and widening the start-up PMOS to W = 40 um did not close it. From VCC = 1.0 V the bias starts within 0.92 ms after a step and 0.42 ms after the ramp, and at VCC = 3.0 V within 0.03 ms at every corner. This is left open. A cold start that ramps through 0.9 V keeps rising, so the bias is running by about 1.0 V.
