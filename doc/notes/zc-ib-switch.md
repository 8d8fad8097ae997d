# zc_comp: IBZC starved by its series switch

In the first cut an NMOS in series between the IB pin and the diode, gated by EN, removed IBZC while disabled. At the slow corner (VDD = 1.62 V, 0 C) the switch's source sat at the diode's 0.75 V, so its body effect left too little gate drive to carry 50 nA. The bench's current source then spilled into its clamp, the mirrors ran at about a third of their current and the sample delay grew to 397 ns against the 300 ns limit.

The diode and each mirror device now have their own foot switch to VSS, gated by EN, so every switch has its source at VSS and the full VDD of gate drive. The feet are copies of one W = 1 um device in the same ratio as the mirror, so the drop across them is the same in every branch and the mirror ratio holds. The sample delay is now 186 ns at the slow corner, against 144 ns typical and 126 ns fast.
