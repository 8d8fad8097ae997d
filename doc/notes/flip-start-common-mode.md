# Common mode of the floating transducer through a flip

With PZN at VR and PZP at VSS, closing both switch devices in 2 ns charged LX, S and the p-well of flip_sw from PZN at up to 96 mA. The transducer floats, so both of its terminals fell: at the typical corner and VR = 3.0 V, with the 3.6 mm switch, the one-flip bench took PZP to -0.97 V while the NVC's PZP-side NMOS carried the current from VSS, and 20 mA left the VR pin through the deep n-well. The earlier 1.8 mm switch reached -1.16 V in the whole-IP run.

Each switch gate now rises in two steps. A 100 kohm pull-up first charges the gate at about 20 uA, and the gate-drain capacitance of the device on the high side holds its gate at a plateau while S follows, so LX and S charge at 0.2 to 0.8 mA over every corner and VR. A 400 kohm and 1.3 pF delay then enables the 80 um pull-up, 330 to 660 ns after the flip starts. The first edge now leaves PZP at -0.011 V (typical, 3.0 V) and the VR pin at 0.13 mA, and the gate still falls in 2 ns at switch-off (benches/blocks/flip_start.sp).

The whole-IP run then showed a second dip of -0.41 V at every VR. It comes in the middle of a flip from PZP high, once PZP has passed the 0.7 V at which the PZN-side NMOS releases PZN. From there both terminals float, and PZP, with a few picofarads to ground against the 60 pF of PZN, LX and S, follows the falling transducer voltage until the PZP-side NMOS conducts the 14 uA that the other side's capacitance needs, in weak inversion at about 0.5 V of gate drive. A MIM capacitor from PZP to VSS in nvc balances the two sides. In the one-flip bench 1, 6, 10 and 14 units of 30 um by 30 um gave -0.42, -0.19, -0.15 and -0.21 V at the worse terminal. In the whole-IP power runs 8 units (14.6 pF) left PZN at -0.28 V at typical and -0.33 V at slow, once nvc and ad_pass were drawn, so the capacitor is now 6 units (10.9 pF), and the power runs read a least voltage of -0.24, -0.29 and -0.17 V at the typical, slow and fast corners, worst of VR = 1.5, 3.0 and 4.0 V. Swinging from VSS to VR once a cycle, it costs 10 nW at VR = 3.0 V.
