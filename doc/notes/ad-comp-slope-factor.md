# ad_comp: threshold from the unit ratio

The input ratio was first set for a subthreshold slope factor of 1.3, and a 6 to 5 unit ratio gave a threshold of 10.4 mV instead of about 6 mV. The kit's thick-oxide PMOS have a slope factor near 1.9 at these currents (an e-fold of current for each 50 mV of source voltage).

The ratio is now carried by the sinks, 11 units against 10, with equal input devices. The threshold is 5.8 mV typical, 5.1 mV slow and 6.9 mV fast at VR = 3.0 V. It follows n kT/q, so it grows with temperature.
