# Whole-IP runs: the timestep collapsed on the inductor after a short flip

## Failing case

The clean-clone sign-off run after flip_drv gained its set-node capacitors (C3, C4) stopped the power bench at the typical corner. The fifth one-flip run of the trim search (code 28, PZP high, VR = 3.0 V) stopped with "Timestep too small" at 223 us on node lx_mid under all three solver settings of enkflip/solver.py, and the 20 ms run at VR = 4.0 V and the restart run stopped in the same way at 5.2 ms and 10.5 ms. `signoff sim signoff/enkflipbridge.toml power --corner typical` on this machine repeated the trim failure.

## Cause

At a code below the optimum the switch opens while the inductor still carries current: at code 28, 7.6 mA when GX fell. The body diodes take that current, and then the inductor rings with the capacitance of the open switch and LX alone, about 9 pF, at a period of 0.6 us and an amplitude of 0.1 V. The run stopped at a peak of that ringing (LX at -0.100 V). The bench's inductor had no capacitance of its own, so lx_mid, the node between the ideal inductor and its loss resistor, carried none, and the ringing was set by the switch's junctions alone. The same deck without C3 and C4 passed; its waveforms were not read, so whether it rang in the same way is not known. The 9 pF is estimated from the period of the ringing.

## Change

The off-chip inductor of the bench now has its winding capacitance, 10 pF from PZP to LX (cwind in benches/rig/ip_bench.cir), which places the self-resonance of 1 mH near 1.6 MHz, as for a small wound power inductor. Beside Cp of 100 nF it changes nothing of the flip. The same deck passed in 28 s; a 5 pF capacitance from LX to ground instead passed as well, and gear with maxord = 2 did not.

## Figures

`signoff sim signoff/enkflipbridge.toml power --corner typical` after the change: the trim search reached code 32 as before, with no repeat under a later solver setting (solver_retries = 0), net power 6.21 x Pavs (6.22 before the flip_drv capacitors), charge lost 0.18%, control 0.203 uA, cycles_cpu_s = 138. `signoff sim signoff/enkflipbridge.toml restart --corner typical`: 2.30 cycles, no retries.

## The cold start

The same tank showed in the cold start at the slow corner. A 10 ms piece of the cold-start deck at Voc = 2.0 V with the winding capacitance took 12 steps in each 250 us through the half cycle with PZP high and, from 7.75 ms into the first half cycle with PZN high, about 5500 (steps of about 45 ns), while LX rang by about 1 mV at 1.6 MHz and S and GN of flip_sw followed it. A loss of 100 or 30 kohm across the inductor left the steps as they were, and loosening abstol, chgtol or reltol sped up only the first 0.2 ms. The cause and its repair are in doc/notes/cold-start-floating-switch.md: the unpowered switch floated on S and kept the tank ringing, and the inductor's truncation error was judged on nanoamperes.
