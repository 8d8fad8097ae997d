# Whole-IP runs: the timestep collapsed after an early switch-off

Several one-flip runs stopped with "Timestep too small" a few microseconds after the first switch-off, where the residual inductor current commutates into a body diode (VR = 4.0 V at code 25, node vmeter_vr; VR = 3.0 V at code 26, node lx_mid). Each case passed with a different setting: abstol = 1e-13, gmin = 1e-11 or the gear method, and gear took three times as long at VR = 4.0 V.

The whole-IP runs now start with abstol = 1e-13 and, only where the timestep collapses, run again with gmin = 1e-11 added and then with gear. The benches print the number of such repeats as solver_retries.

The cold start met the same collapse in a clean sign-off run, 1.05 ms into the run with every supply still near zero, after the sample flop of zc_comp gained its buffer. With the default gmin of 1e-12 S the floating nodes of flip_drv and zc_comp also forced steps of about 30 ns through the first milliseconds, and the 80 ms run took 19 minutes. The cold-start deck now sets gmin to 1e-11 S, which adds 1 pA at 0.1 V to a junction. The first 3 ms then take 2 s instead of 6 minutes, the whole run takes 8 minutes, and the start time moves from 43.9 to 43.7 ms.
