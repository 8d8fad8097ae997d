# flip_sw: cold-start charge lost through the LX clamp

The first LX clamp to VR was a p+ junction in an n-well on VR, drawn as the kit's vertical PNP (emitter LX, base VR, collector VSS). During a cold start with the logic rail off, LX follows PZP through the inductor, so the junction conducted as soon as PZP passed VR + 0.6 V, before the pass device could. The PNP sent about four fifths of that current to the substrate. In a 3 ms run of the rectifier with the flip path at the slow corner, Cp stayed clamped near 0.96 V and VR reached only 10 mV, against 0.24 V without the flip path.

The clamp is now a diode-connected nfet_g5v0d10v5 (W = 800 um, L = 0.5 um) from LX to VR. Its current flows in the channel into VR, and it holds LX at VR + 1.9 V with 33 mA at the slow corner and VR = 4.0 V, which is inside the 10.5 V drain rating of the switch devices.
