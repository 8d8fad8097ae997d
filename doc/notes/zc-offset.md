# zc_comp: input offset too large for a 100 mV step

The 1/5 input dividers multiply the offset of the input pair, its mirror load and the divider resistors by five at the inputs. With a pair of 8 um / 1 um, loads of 2 um / 1 um and 100 kohm units of 0.35 um poly, a DC sweep over 40 fixed-seed mismatch samples at the typical corner gave an input-referred sigma of 37 mV, so mean plus 3 sigma exceeded the 100 mV step.

The pair became 32 um / 2 um, the loads 16 um / 4 um, and the divider units 50 kohm of 1.41 um poly. The offset bench (benches/blocks/zc_comp_offset.sp) reads the trip point at PZN = 0 V and at 0.7 VR. Over 40 fixed-seed samples at the typical corner it gave a mean of -2.2 mV and a sigma of 13.6 mV at PZN = 0 V, and -2.3 mV and 14.1 mV at 0.7 VR, with the worst sample at -34.9 mV. Mean plus 3 sigma is about 45 mV, so a 100 mV step keeps at least 55 mV of overdrive. The slow and fast corners were not sampled.
