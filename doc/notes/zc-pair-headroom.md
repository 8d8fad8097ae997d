# zc_comp: input pair in triode near 0 V

With PZN at 0 V the divided inputs sit at about 0 V, and the PMOS pair's tail sits only one source-gate voltage above them. At the fast corner (70 C) the NMOS mirror load held the pair's drains within about 0.1 V of the tail, so the pair ran in triode, the gain collapsed and the 100 mV case PZN = 0 V, LX = -0.1 V read SIGN = 1.

The pair's n-well now sits on VCC instead of the tail, so the body effect raises the tail at high VCC, where there is headroom, and costs little at VCC = 1.5 V. The mirror load was also made wider for its length (from 1 um / 2 um to 2 um / 1 um, and later 16 um / 4 um) to lower its gate-source voltage. Every case of the bench now decides correctly at the three corners and at VR = 1.5, 3.0 and 4.0 V.
