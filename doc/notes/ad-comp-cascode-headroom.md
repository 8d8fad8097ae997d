# ad_comp: no decision at VCC = 0.9 V

The first cascode gate sat two diodes below VR and the cascodes were W = 20 um, L = 1 um. At VR = VCC = 0.9 V at the slow corner the gate was at VSS and each cascode still needed about 0.9 V of source voltage, which starved both input devices, and ON never rose over a 30 mV ramp.

The cascodes are now W = 100 um, L = 0.5 um, and their gate sits one narrow diode below VR. At VR = 0.9 V at the slow corner the loop now decides at 15.5 mV, which is high but still in control of GATE, and the threshold at VR = 1.5 to 4.0 V is unchanged.
