# zc_comp: divider current across the transducer while disabled

Both input dividers (five 49 kohm units each) ended on one node FOOT, which a single switch tied to VSS while EN was high. With EN low the foot floated, but the two dividers still joined LX and PZN through about 490 kohm. While the flip switch is open LX follows PZP through the inductor, so this resistance sat across Cp for the whole cycle. It took 13% of the source's charge per half cycle at VR = 3.0 V and half the output at 4.0 V. benches/zc_idle_leak.sp read 7.9 uA at the typical corner with 4.0 V between LX and PZN.

Each divider now has its own foot switch (MFOOTL, MFOOTP, 4 um / 0.5 um like the former shared one), so with EN low each foot floats alone and nothing joins LX and PZN. With EN high each foot carries one divider's current through about 1.2 kohm at VDD = 1.62 V, which is 0.5% of the chain and the same on both inputs. The offset and the decision times did not move.

With EN low a foot follows its input. At LX = VR + 1.43 V, the LX clamp at slow with VR = 3.0 V (datasheet, LX pin), its drain sits 4.43 V above its gate and body, inside the 5.5 V limit of the thick oxide. LX has not been read at VR = 4.0 V; the same clamp voltage there would put about 5.4 V from drain to gate, close to that limit. At LX = -0.7 V the foot device conducts from VSS through its drain junction and channel, 0.69 uA at the typical corner and 1.06 uA at the fast corner, and this current flows out of LX, not into PZN. The shared foot put about 7.6 uA into PZN in the same case. flip_cal holds EN high from two clocks before the first switch device opens to two clocks after it, and the second device opens one clock after EN falls, so an excursion of LX at the second opening meets both feet floating.

| Corner | Shared foot | A foot each |
|---|---|---|
| typical | 7946 nA | 0.011 nA |
| slow | 7128 nA | 0.0043 nA |
| fast | 9028 nA | 0.22 nA |
