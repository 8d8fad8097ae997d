# Restart at VR = 4.0 V, slow: no conduction within eight cycles

## Failing case

The recorded runs restart_slow_4v0 and restart_long_slow_4v0 (doc/records.md) start the whole IP from reset with Cp discharged, at Voc = 1.0 V, VR = 4.0 V and the slow corner. Before the cold-start repair they stopped on "Timestep too small" at 10.9 ms, the first flip. Now they run through, and the active diode never conducts: not within 4 cycles, nor within 8. At the fast corner the same start conducts after 2.84 cycles, and at typical and VR = 3.0 V, where the restart_cycles row is set, after 2.30.

## What the waveforms show

The deck of restart_slow_4v0 rerun to 22 ms with PZP, PZN, FLIP and SIGN saved (`signoff sim signoff/enkflipbridge.toml restart --corner slow --at vdd=4.0`, then its restart.sp with those vectors):

- Cp starts discharged, so the transducer voltage runs from 0 to 2 Voc = 2.0 V, with extremes at 5, 10, 15 and 20 ms.
- The first flip comes at 10.88 ms, 0.88 ms after the minimum at 10 ms, where the voltage was 0.149 V; it gains nothing.
- The second comes at 16.06 ms, 1.06 ms after the peak of 1.777 V at 15 ms, and the third at 21.24 ms, 1.24 ms after the peak of -2.658 V at 20 ms. Each inverts a voltage that has already fallen from its peak (1.564 V and -2.370 V), with flip efficiencies of 0.56 and 0.63 at codes 23 and 24.
- The swing grows to 2.66 V in two cycles, against the 4.0 V plus drops at which the pass conducts.

## Cause

flip_cal places the first restart flip at the middle of the present level of PZP_LOW, taken as half the length that level had last time. Where only one level had been measured, it took the other level's length instead. From reset with Cp discharged the transducer swings between 0 and 2 Voc, not about zero, so PZP stays above the ls_down threshold for longer than below it and the two levels differ in length. The first flip, placed by the other level's length, landed 0.88 ms after the minimum at 10 ms, near 0 V, and the chained flips followed a period taken from twice that one length. PZP_LOW itself was not saved; the lengths are read from the transducer voltage and the logic as written.

## Fix

flip_cal predicts only once both levels have been measured (rtl/flip_cal.sv). rtl/tb/flip_cal_tb.sv gained two checks, no restart flip from one measured level and a flip at the middle once both are measured; both fail on the earlier logic. With the fix, `signoff sim signoff/enkflipbridge.toml restart --corner slow --at vdd=4.0` conducts after 2.43 cycles (2 flips before, code 29 at the end), and the restart row at typical and VR = 3.0 V reads 1.90 cycles (2.30 before). The recorded runs after the fix are in doc/records.md.
