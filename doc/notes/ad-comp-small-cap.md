# ad_comp: ON chatter with a few pF on VNVC

With 5 pF in place of Cp, a current ramped down from 63 uA gave ON pulses once the current fell below about 5 uA. ON fell while the pass still carried a few uA, the pull-up then forced GATE to VCC, the small capacitance recharged within microseconds and ON rose again.

ON now falls at a decision current of 0.05 nA instead of 0.5 nA, and GATE is pulled down at 20 times the decision current instead of twice. With Cp = 100 nF there is exactly one ON pulse at every corner. With 5 pF the loop holds steady with ON high from 63 uA down to about 4 uA at the typical corner.

Left open: below about 3 uA on a few pF the loop still relaxes, with ON pulses and VNVC swinging up to 250 mV above VR, and a first turn-on from VNVC 150 mV below VR onto 5 pF overshoots by 180 mV before it settles at 6 uA. An ON hysteresis of 5 rather than 7 threshold units and a narrower VNVC-side cascode were tried and did not change it.
