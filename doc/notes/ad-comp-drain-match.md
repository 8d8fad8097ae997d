# ad_comp: threshold collapses at high VR

With the VR-side input device diode-connected and the VNVC-side device driving D1 directly, the threshold was 6.4 mV at VR = 1.5 V but 0.7 mV at VR = 3.0 V. The two input devices and the two matched sinks sat at different drain voltages that grew apart with VR, and in weak inversion the kit's devices shift by about 2.6 mV for each volt of drain voltage.

Both input devices now drain through wide PMOS cascodes whose gate sits one narrow diode below VR, and both sinks drain through native NMOS cascodes gated by IB. The threshold now moves by less than 0.2 mV between VR = 1.5 and 4.0 V.
