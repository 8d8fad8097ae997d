# Cold start: the unpowered switch oscillated with the inductor, and the solver crawled

## Failing case

The cold-start deck (benches/coldstart.sp: slow corner, 0 C, Voc = 2.0 V, Cr = 1 uF, logic rail off) did not finish its 80 ms inside the bench's 40 minutes, so the cold_start row had no figure. From the first half cycle with PZN high (about 7 ms) the solver took steps of 30 to 70 ns: 1313 steps in the 50 us from 7.70 ms, and 419 CPU seconds for the first 7.85 ms.

## Cause

Two things, one in the circuit and one in the bench.

1. With the logic rail off, CLAMP in flip_drv is low, so M21 does not hold S, the common source and body of the two switch devices. S floated at about 0.29 V, with GN near 0.58 V and GX near 0.19 V, so the PZN-side device conducted weakly from PZN at 1.3 V. Read by saving every node from 7.70 to 7.90 ms: S swung by 5 to 11 mV and LX by 2 to 9 mV (peak to peak in each 10 us) at about 1.5 MHz, the resonance of the 1 mH inductor with the capacitance at LX, and the swing did not decay over the 0.2 ms (a tank of Q = 360 alone would lose it in about 0.08 ms). A 30 kohm loss across the inductor left it in place (399 s against 419 s), which shows that the switch and its floating driver sustained it; gear took 613 s.
2. ngspice judges an inductor's truncation error on its flux, with abstol (1e-12) as the tolerance of its voltage and chgtol (1e-14) as that of its flux. For 1 mH that asks for about 10 pA of ringing current to be followed, which sets steps of about 40 ns for a ringing of 2 nA. In the half cycle with PZP high the LX clamp to VR conducts and damps the tank, so the steps grew to 20 us there.

## Change

- flip_drv: six 49 kohm res_high_po segments (294 kohm) from S to VSS, beside M21, hold S while the logic rail is off. Between flips M21 holds S at VSS, so they carry nothing. During a flip S rides with the closed switch, at most near VR, so they draw at most VR / 294 kohm (14 uA at VR = 4.0 V) for about 31 us, at most 0.42 nC or 0.2% of 2 Cp Voc at Voc = 1.0 V; the power run below shows no change of net power. `signoff sim signoff/enkflipbridge.toml power --corner typical` after the change: net power 6.21 x Pavs, flip efficiency 0.689 at code 32, charge lost 0.19%, control 0.197 uA (before: 6.21, 0.689, 0.18%, 0.203 uA).
- The bench's inductor (benches/rig/ip_bench.cir) is written as L / 1000 in series with a voltage source of 999 times its voltage: the same 1 mH between PZP and LX, whose truncation error ngspice judges at a thousand times the voltage.

## Figures

Each from the cold-start deck at the slow corner, first 7.85 ms: S held by 100 kohm, 41 s; by 1 Mohm, 70 s; the scaled inductor alone, 43 s, still 1320 steps in each 50 us from 7.70 ms; S held by 100 kohm with the scaled inductor, 1.0 s. With the committed change (294 kohm and the scaled inductor) the whole 80 ms ran in 2.5 minutes and the rail passed 1.5 V at 43.6 ms with the bias started at 21.6 ms; S stayed below 38 mV through the run. With D3's perimeter also left out (below), the same run took 1.8 minutes of wall time and gave 43.6 ms again. The margin deck at Voc = 1.9 V: 48.8 ms.

## Side effect on the whole-IP runs, and the clamp diode's sidewall

With the resistor the timestep collapse in the ringing after an early switch-off (doc/notes/inductor-winding-capacitance.md) came back in more one-flip runs of the trim search: the power bench repeated runs under later solver settings of enkflip/solver.py 2 times at typical and VR = 3.0 V, 4 times at slow and 4.0 V, and at fast and 4.0 V one run failed under all three settings. Before the change the typical bench repeated twice at 4.0 V and never at 3.0 or 1.5 V.

Every stop that was read had LX at -0.100 V: the one-flip run at typical, VR = 1.5 V, code 28, with the resistor and the inductor written as one element (at 270.5 us, in the ringing after the flip), the failed run at fast, 4.0 V (at 200.2 us, inside the flip, with 30 mA in the inductor), and the stop of the earlier note. The LX clamp to VSS, D3 in flip_sw, is the kit's diode_pw2nd_05v5, whose sidewall has php = 0.2 V; with fc left at ngspice's default of 0.5, the junction charge changes form at fc x php = 0.1 V forward. With the kit's 11 V diode (php = 0.29 V) in its place, the typical 1.5 V run stopped at LX = -0.145 V instead, which is fc x php of that model; at fast and 4.0 V it stopped elsewhere, at the start of the flip (181.0 us, LX at -0.124 V). With D3's perimeter set to 0 the failed fast 4.0 V run passed under the same setting. D3 therefore keeps its area and leaves out its perimeter, whose 7 fF is nothing beside the 19 pF at LX.

With the resistor, the scaled inductor and D3 without its perimeter, `signoff sim signoff/enkflipbridge.toml power --corner CORNER` repeated no run at VR = 3.0 or 1.5 V at any corner; at 4.0 V it repeated 1 run at typical, none at slow and 4 at fast, each recovered by the second setting. The one of these that was read (fast, 4.0 V, a one-flip run at 197.07 us) stopped where PZN reached VR and conduction into VR began, with LX at 4.0 V, so it is not the clamp's sidewall. Net power over Pavs from those runs (typical / slow / fast): 6.21 / 6.24 / 6.11 at VR = 3.0 V, 4.27 / 4.25 / 4.26 at 1.5 V, 5.97 / 6.01 / 5.81 at 4.0 V.

