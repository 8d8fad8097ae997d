# Whole-IP runs: the analog clock set the run time

With the 1 MHz clock as a PULSE source behind 50 ohm, every clock edge was a breakpoint of the analog solver, which cuts the next step to a tenth of the breakpoint spacing. A millisecond of the whole IP took 43 s (14 timepoints an edge), so a 20 ms power run would have taken about 14 CPU minutes against the 5-minute budget. The same millisecond with the clock held took 1.4 s.

The clock now reaches the co-simulated logic as a digital stream from an XSPICE d_osc, and CLK of the top level is a digital node of the logic. The analog blocks never see the clock, so nothing analog is lost. A 20 ms run now takes about 32 s at the typical corner.
