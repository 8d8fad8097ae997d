# Net power below the SSHI expression: the flip starts about 200 us after the current zero

## Failing case

At typical, VR = 3.0 V, Voc = 1.0 V, the SSHI expression P = 2 Cp f VR (2 Voc - (1 - eta) VR) with the flip bench's eta of 0.689 gives 6.39 x Pavs, while the power bench delivers 6.21 x net and 6.27 x before the control current. The charge balance of each interval between flips closes to 0.19%, so the 0.12 x were not a loss inside those intervals.

## Cause

The expression assumes that each flip starts at the source current's zero, when the transducer stands at VR, so that the source moves its whole half-cycle charge, 2 Cp Voc, between flips. In the circuit the flip starts once ON falls, and ON falls only after the reversed source current has pulled VNVC to within about 1 mV of VR. The power bench now reads this from its own run (benches/power.py, the measured cycle of the 20 ms run):

- flip_delay_us: the flip starts 197.5 us after the current zero at typical (218 at slow, 194 at fast, 245 at VR = 1.5 V and 175 at 4.0 V, both typical);
- source_share_pct: between flips the source moves 98.96% of 2 Cp Voc at typical, a little less than cos(2 pi f 200 us) = 99.2% of it, because the window between flips runs 200 us behind the half cycle and leaves out the flip with its diode tail;
- sshi_run_ratio: the expression on the run's own voltages, the voltage each flip leaves (after_flip_share = 0.690 of VR) and the voltage at which the next flip starts (conduction_drop_mv = -0.4 mV, since the transducer has sunk back to VR), gives 6.42 x at typical.

With the source's share, the same expression gives 2 x 3.0 x (2 x 0.9896 - 0.930) = 6.29 x against the 6.27 x that reach VR. The 1.04% of 2 Cp Voc that the late start leaves out is worth 0.12 x, the whole gap; the rest, 0.02 x, is of the order of the charge lost between flips.

These figures were first computed from the cycles.txt of the power bench in the clean-clone run of b092f97 with the functions that benches/power.py now calls, and the clean-clone runs of b678b01 and fc13fc0, whose power bench prints them, gave the same figures.

## Fix

None yet: the loss belongs to how the active diode detects the end of conduction. A turn-off that falls at the current zero instead of about 200 us after it would recover about 2% of the output. Net power meets its limit and its stretch row at every corner as it is.
