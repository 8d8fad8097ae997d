# Flip bench integration

Two integration failures were met in benches/blocks/flip_one.sp. With the default trapezoidal rule the VR ammeter rang from step to step with about 0.2 mA of alternating current while the switch conducted, which made the VR charge meaningless. With the gear rule at default tolerances the run at VR = 4.0 V on the slow corner, width 29 us, stopped with "Timestep too small" at 47 us, after the flip, while LX rang at a few tens of millivolts.

Both benches of the flip path now use `.option method=gear abstol=1e-13`. Every width of the scan then finishes at the typical, slow and fast corners and at VR = 1.5 and 4.0 V.
