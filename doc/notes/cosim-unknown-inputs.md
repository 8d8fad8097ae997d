# Restart: the logic never saw pzp_low change

In the first restart run from reset, flips came only every 12 ms, from the time-out. pzp_low crosses the adc bridge's band between 0.6 and 1.0 V slowly near a zero of the transducer voltage, and the bridge reports that band as unknown. Icarus took the unknown into the synchronisers and the interval counters went to x, so no interval was ever measured.

The d_cosim wrapper now resolves an unknown input to 0 before flip_cal sees it, as a real synchroniser resolves a level between its thresholds. The restart bench then reached conduction after 1.95 cycles.
