# Whole-IP runs: the timestep collapsed after an early switch-off

Several one-flip runs stopped with "Timestep too small" a few microseconds after the first switch-off, where the residual inductor current commutates into a body diode (VR = 4.0 V at code 25, node vmeter_vr; VR = 3.0 V at code 26, node lx_mid). Each case passed with a different setting: abstol = 1e-13, gmin = 1e-11 or the gear method, and gear took three times as long at VR = 4.0 V.

The whole-IP runs now start with abstol = 1e-13 and, only where the timestep collapses, run again with gmin = 1e-11 added and then with gear. The benches print the number of such repeats as solver_retries.
