# Kit junction diodes stall the solver at full area

The p-well to deep n-well junction of flip_sw (about 6400 um2 and 950 um of edge on S) was first drawn as one sky130_fd_pr__model__parasitic__diode_pw2dn of full area. The flip bench then stopped with "Timestep too small" a few nanoseconds after the first switch device turned off, and the VR ammeter showed noise of a few tenths of a milliampere.

The kit gives every junction diode a series resistance of about 900e-12 divided by the area, which is near 1e-13 ohm at this size. ngspice puts it between the anode and an internal node, and the roundoff of that conductance times the node voltage appears as a current of eps x G x V. It vanishes while the anode sits at VSS, which is why the clamp and substrate diodes behave, but S sits at 2 to 4 V during a flip. An isolated test (the diode alone, anode through 10 ohm at 1.9 V) showed 0.75 mA of phantom current at the operating point. Splitting the area into several instances or using m changes nothing, because the total conductance is what counts.

The diode is now placed with an area of 1 um2 and its full perimeter, so it carries the sidewall capacitance and leakage. The floor of the junction is carried by the base-collector junctions of the two npn_05v5 instances (m=100 each, 3.2 pF of cjc and 6.1 pF of cjs in all), which already model the p-well over the deep n-well. The floating p-well of flip_drv on BOOT is drawn the same way. The deep n-well to substrate diodes keep their full area, because their anode is VSS.

The switch has since been widened to 1800 um a device, and these parasitics were scaled with it (doc/notes/flip-switch-low-rail.md).
