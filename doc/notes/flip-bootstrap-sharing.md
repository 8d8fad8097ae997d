# Bootstrap charge sharing below 0.95 VCC

With a bootstrap of 117 pF (64 cells of cap_mim_m3_1, 30 um by 30 um), the flip bench at the typical corner held the switch gates at 2.844 V above S, which is 0.948 VCC and short of the 0.95 VCC that the loop budget assumes.

The two switch devices take 6.3 pC each at 2.85 V, which is 4.4 pF between them, and the estimated gate wiring adds 0.3 pF from each gate to ground. That wiring charges from the bootstrap whenever S rises, so the lowest gate drive comes at the end of the flip, where S is highest.

The bootstrap is now 76 cells (138 pF). The gate drive is 2.867 V (0.956 VCC) at the typical corner and 3.815 V (0.954 VCC) at VR = 4.0 V on the slow corner.

With the switch later widened to 1800 um a device, the bootstrap grew to 98 cells (178 pF) to keep the same ratio (doc/notes/flip-switch-low-rail.md).
