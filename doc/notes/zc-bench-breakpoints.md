# zc_comp bench: timestep too small at a shared breakpoint

The first version of benches/blocks/zc_comp_tb.sp gave PZN and LX breakpoints at the same instants, 0.5 us into each 10 us case. At the typical corner the run stopped at 70.5 us with "Timestep too small" and a timestep of 2.5e-22 s, far below the resolution of the time value, while no node of the cell was moving. The trapezoidal and gear rules and a tighter reltol all failed at the same instant. The same step applied on its own in a short deck ran cleanly, so the stall points at the two coincident breakpoints rather than at the circuit.

LX now changes 0.1 us after PZN, and PZN has breakpoints only where it moves. The bench then runs at every corner and supply.
