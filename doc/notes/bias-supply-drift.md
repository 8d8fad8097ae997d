# bias: reference current drifts with VCC

The first cut used PMOS mirrors of L = 1 and 2 um. In weak inversion the kit's pfet_g5v0d10v5 carries noticeably more current at a larger source-drain voltage, and at the slow corner the core current rose by 130% between VCC = 1.5 and 4.0 V, because the wide degenerated devices sit at nearly the full VCC while the diode sits at its own 0.85 V.

A sweep of L at fixed current density gave the smallest drift at L = 4 um (10% over 1.8 V of drain voltage, against 14 to 27% at the other lengths), so every bias PMOS is now L = 4 um and K = 2. The drift is reduced but not removed, and it is left open: at the typical corner IBAD is 42.6 nA at VCC = 1.5 V, 53.8 nA at 3.0 V and 62.3 nA at 4.0 V. A cascode on the outputs would fix it, but it leaves no headroom at VCC = 0.9 V.
