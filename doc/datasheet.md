# enkflipbridge datasheet

enkflipbridge is a parallel-SSHI rectifier for a piezoelectric transducer on SKY130, for the always-on domain of a harvester-powered microcontroller. A cross-coupled NVC and an active diode rectify the transducer onto the rail VR. At the end of each conduction a back-to-back NMOS switch closes a loop through an off-chip inductor for about half its resonant period, which inverts the voltage on the transducer capacitance Cp instead of discarding its charge. The flip width is set by a 6-bit code in 1 us steps, and the logic calibrates it from the sign of the inductor current left at switch-off, one code a flip. A plain active bridge delivers at most Pavs = Cp f Voc^2; with flip efficiency eta the ideal output is P = 2 Cp f VR (2 Voc - (1 - eta) VR).

The rail parts are g5v0d10v5 devices, the logic is flip_cal in SystemVerilog on the 1.8 V rail, and the comparator and bias of the active diode form the drawn core.

## Default conditions

Unless a row says otherwise, every figure is taken with these conditions.

| Condition | Value |
|---|---|
| Transducer | sine current source with Cp = 100 nF in parallel, f = 100 Hz, open-circuit amplitude Voc = 1.0 V (Pavs = 10 uW) |
| Inductor | 1 mH, 20 ohm (Q = 5 at the flip's 15.9 kHz), 10 pF winding capacitance, off-chip |
| Rail | VR held at 3.0 V by a source, VCC tied to VR |
| Logic | VDD = 1.8 V, CLK = 1 MHz, FLIP_EN high, code calibrated from reset |
| Corner | typical: tt, 27 C, VDD = 1.8 V |

The other corners are slow (ss, 0 C, VDD = 1.62 V, resistors and capacitors high) and fast (ff, 70 C, VDD = 1.98 V, resistors and capacitors low).

## Operating range

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VR (and VCC) | 1.5 | 4.0 | V |
| VDD | 1.62 | 1.98 | V |
| Temperature | 0 | 70 | C |
| CLK | | 1 | MHz |
| Cp, with L = 1 mH | 56 | 220 | nF |
| Flip loop's characteristic impedance sqrt(L / Cp) | 67 | | ohm |
| Vibration frequency | 100 | 100 | Hz |

VR above 4.0 V would take the switch's bootstrapped gate past the 5.5 V limit of the thick oxide. Every restart run of the project that reached conduction is at 100 Hz, the specification's frequency, so that is also the lowest that the table gives; below about 42 Hz the restart does not work as designed (Operation). The flip width and the restart timing count CLK periods, so the clock must be 1 MHz for the code range of 16 to 47 to span the inductor's half period.

The code window serves a damped half period h = pi sqrt(L Cp) of 23.5 to 47 us, which with the 1 mH inductor is Cp from 56 to 220 nF. The sign rule settles on any odd multiple of h, and with no vibration the restart flips walk the code on zc_comp's offset toward the end of its window, so a transducer whose full period 2 h is shorter than 47 us (Cp under 56 nF) can lock the code at 47 on three half periods after a silence, where no flip inverts Cp. The flip current peaks at VR / sqrt(L / Cp), which the 60 mA rating of the switch and its clamps holds to sqrt(L / Cp) of at least 67 ohm at VR = 4.0 V.

## Pins

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| PZP, PZN | signal | inout | -0.3 V to VR + 0.7 V in flips at the calibrated code; down to -0.83 V in the first flip after a reset (below) | Transducer terminals; the inductor connects PZP to LX. Through flips at the calibrated code neither terminal falls below -0.3 V (pz_min row). The first flip after a reset runs at the reset code 24, which opens the switch about 7 us before the 31.4 us half period of 1 mH and 100 nF ends, with much current left in the inductor, and takes PZP below -0.3 V (restart run below). A reset after a logic-rail outage also restarts at code 24; no run reads the terminals in that case |
| LX | signal | inout | -0.7 V to VR + 1.43 V, the LX clamp at slow | Switch node, the inductor's other end. When the switch opens with current left in the inductor, that current lifts LX until the clamp to VR conducts (restart run below) |
| VR | power | output | 0 to 4.0 V | Rectified rail, to the storage capacitor Cr |
| VCC | power | input | 0 to 4.0 V | Control supply, tied to VR outside the IP |
| VDD | power | input | 0, or 1.62 to 1.98 V | Logic rail; while it is off the IP is a plain active bridge |
| VSS | ground | | 0 V | Ground |
| CLK | digital | input | VDD | 1 MHz clock of flip_cal |
| RST_N | digital | input | VDD | Active-low reset, asserted asynchronously; sets the code to 24. The logic has no reset synchroniser, so the release must meet setup and hold to CLK |
| FLIP_EN | digital | input | VDD | Low runs the plain active bridge |
| CODE_LOAD | digital | input | VDD | Loads CODE_IN between flips |
| CODE_IN0..5 | digital | input | VDD | Stored width code, accepted only from 16 to 47 |
| CODE0..5 | digital | output | VDD | Present width code, in CLK periods |

The terminal figures come from the restart bench at slow, VR = 3.0 V, Voc = 1.0 V, from reset with Cp discharged (`signoff sim signoff/enkflipbridge.toml restart --corner slow` on the circuit of 14dbd14 on 2026-12-24: the whole IP with the extracted nvc, ad_pass, ad_comp and bias and the schematics of flip_sw, flip_drv, zc_comp and ls_down), whose deck was run again with LX, PZP and PZN saved; the bench itself does not read the terminals. It conducted after 1.90 cycles, and the flip at each code, read from 0 to 100 us after the flip starts, gave:

| Flip code | 24 (first after reset) | 25 | 26 | 27 | 28 |
|---|---|---|---|---|---|
| Least of PZP and PZN | -0.832 V (PZP, under -0.3 V for 0.70 us) | -0.290 V | -0.280 V | -0.290 V | -0.071 V |
| Highest LX - VR | 1.434 V | 1.264 V | 1.422 V | 1.272 V | 0.032 V |

LX reaches the clamp at the switch-off of the flips that leave current in the inductor; no run reads LX at VR = 1.5 or 4.0 V or at the other corners.

## Operation

While VCC is below about 0.9 V the pass gate rests at VSS, so the pass PMOS conducts as a plain diode and the rail charges passively (cold start). From there the bias and the active diode's comparator take over, and the pass device conducts only while VNVC exceeds VR by the comparator's threshold.

With VDD up, RST_N released and FLIP_EN high, each end of conduction starts a flip within 3 clocks. Both switch devices close together. The device downstream of the flip current opens after CODE clock periods, so that any residual current finishes through its body diode and Cp, and the other device opens 3 clocks later. zc_comp then reads whether LX stepped above or below PZN, and the code steps one up or down, saturating at 16 and 47. When conduction stops, for example after reset or a drop in vibration, flip_cal fires flips at the predicted voltage peaks, half a vibration period apart, and after 12 ms without an edge of PZP it fires one anyway, until conduction resumes. The levels of PZP_LOW are timed by the count that also runs this 12 ms timeout (TIMEOUT = 12000 clocks), and a timeout flip starts that count afresh, so a level longer than 12 ms, a half vibration period below about 42 Hz, is never measured: there every restart flip comes from the timeout, at an arbitrary phase of the vibration. A restart from reset with Cp discharged, Voc = 1.0 V and VR = 3.0 V fails at 20 Hz. The restart bench at typical with the transducer at 20 Hz (its command given `--freq 20 --cycles 3`, run once with `signoff sim` on 2026-12-24 on the circuit of 14dbd14, on the same netlists as the restart run under Pins, outside CI and the records) flipped 8 times, the closest 0.240 of a period (12 ms) apart, and the active diode did not conduct within 3 cycles.

CODE_LOAD restores a stored calibration. It is taken only between flips and only within 16 to 47.

## Performance

Every figure below comes from the whole sign-off run `signoff run signoff/enkflipbridge.toml` that `.ci/run` made on a clean clone of commit f180043 on 2026-12-23. The table is printed by `python3 doc/plot_datasheet.py build/signoff/enkflipbridge --table` from that run's spec/values.csv and spec/table.md (`make datasheet-plots`): the row's description, its limit and status as signoff judged them, and its figure at each corner. Where a row has several figures at one corner (mismatch samples), the cell gives the worst against the limit and their count. The Netlist column says what each row simulates: "schematic + extracted core" is the whole IP or a part of it with the extracted netlists of ad_comp and bias and the schematic netlists of the other blocks; "extracted core" is ad_comp and bias alone, as extracted from their layout; "model" rows run the behavioural model on parameters that its block benches read at the same corner. A row with no figure at a corner is set at the corner that has one (the specification's own corner), and the rows set at typical alone are judged there by the specification.

| Row | Limit | Typical | Slow | Fast | Unit | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Net power into VR less all control drawn from VR, Voc = 1.0 V, VR held at 3.0 V, one cycle after a pre-charged settling cycle, over Pavs = Cp f Voc^2 | at least 3 | 6.37 | 6.39 | 6.28 | x Pavs | schematic + extracted core | met on the schematic |
| \|V after\| / \|V before\| of one flip at VR = 3.0 V with the calibrated width | at least 0.6 | 0.697 | 0.699 | 0.694 |  | schematic + extracted core | met on the schematic |
| Active-diode comparator offset, untrimmed, VR = 1.5 V, slow corner at 0 C: \|mean\| + 3 sigma over 40 fixed-seed mismatch samples (VR = 1.5 V) | at least -20, at most 20 |  | 8.46 (worst of 2), 3sigma of 40 samples |  | mV | extracted core | met |
| Reverse charge through the active diode as a share of forward charge, over the measured cycle | at most 3 | 8.49e-06 | 4.61e-04 | 3.71e-05 | % | schematic + extracted core | met on the schematic |
| From VR = 0 with Cr = 1 uF and Voc = 2.0 V: time by which the bias has started and VR has passed 1.5 V | at most 60 |  | 43.5 |  | ms | schematic + extracted core | met on the schematic |
| Average control supply current drawn from VR over the measured cycle at VR = 3.0 V | at most 1.5 | 0.205 |  |  | uA | schematic + extracted core | met on the schematic |
| Flips from reset until the width stays within 1 code of the flip-efficiency optimum, on the model with the corner's block parameters | at most 32 | 6 | 6 | 6 | flips | model, on block benches of schematic + extracted core | met on the schematic |
| Stretch: net power at the typical corner | at least 5 | 6.37 |  |  | x Pavs | schematic + extracted core | met on the schematic (stretch) |
| Logic-rail power over the measured cycle, reported beside net power | no limit | 0.00127 | 7.11e-04 | 0.00883 | uW | schematic + extracted core | measured on the schematic (stretch) |
| The flipping rectifier beats any plain bridge (Pavs) at both ends of the rail, Voc = 1.0 V (VR = 1.5 V) | at least 1 | 4.37 |  |  | x Pavs | schematic + extracted core | met on the schematic |
| The flipping rectifier beats any plain bridge (Pavs) at both ends of the rail, Voc = 1.0 V (VR = 4.0 V) | at least 1 | 6.21 |  |  | x Pavs | schematic + extracted core | met on the schematic |
| The flipping rectifier beats any plain bridge (Pavs) at both ends of the rail, Voc = 1.0 V, every corner (VR = 1.5 V) | at least 1 | 4.37 | 4.34 | 4.35 | x Pavs | schematic + extracted core | met on the schematic |
| The flipping rectifier beats any plain bridge (Pavs) at both ends of the rail, Voc = 1.0 V, every corner (VR = 4.0 V) | at least 1 | 6.21 | 6.25 | 6.07 | x Pavs | schematic + extracted core | met on the schematic |
| Conduction intervals of the active diode in each half cycle of the measured cycle: exactly one, no chatter | at least 1, at most 1 | 1 | 1 | 1 |  | schematic + extracted core | met on the schematic |
| Time from VCC reaching its final level until the bias reference current is within 10% of its settled value (zero where it has settled before), worst of a 10 ms ramp and a 1 us step | at most 1 | 0.0296 | 0.0306 | 0.0207 | ms | extracted core | met |
| Net power of the behavioural model against the transistors, Voc = 1.0 V, VR = 3.0 V | at most 10 | 0.428 |  |  | % | model against schematic + extracted core | met on the schematic |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  |  |  | model + RTL, Verilator; RTL, Icarus | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  |  |  | RTL, Icarus | met |
| Routing violations of the logic in the kit's stock OpenROAD flow | at most 0 | 0 |  |  |  | routed logic, OpenROAD | met |
| Worst setup or hold slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 0.0981 |  |  | ns | routed logic, OpenROAD | met |
| Reverse charge through the active diode over one conduction end of the rectifier alone, Voc = 1.0 V, every mismatch sample | at most 3 | 0.00117 (worst of 20) |  |  | % | schematic + extracted core | met on the schematic |
| Conduction intervals over that conduction end, every mismatch sample: exactly one | at least 1, at most 1 | 1 (worst of 20) |  |  |  | schematic + extracted core | met on the schematic |
| Charge of the transducer lost over each interval between flips of the measured cycle (source less Cp's change less the charge into VR), worst interval, as a share of 2 Cp Voc | at most 2 | 0.189 | 0.156 | 0.417 | % | schematic + extracted core | met on the schematic |
| Phase margin of the active diode's loop, broken at the pass gate, with the transducer frozen as 1 uA and 60 uA into Cp (VR = 1.5 V) | at least 45 | 105 | 93.7 | 112 | deg | schematic + extracted core | met on the schematic |
| Phase margin of the active diode's loop, broken at the pass gate, with the transducer frozen as 1 uA and 60 uA into Cp (VR = 4.0 V) | at least 45 | 86.7 | 58.7 | 104 | deg | schematic + extracted core | met on the schematic |
| Vibration cycles from reset with Cp discharged until the active diode first conducts, Voc = 1.0 V, VR = 3.0 V | at most 3 | 1.9 |  |  | cycles | schematic + extracted core | met on the schematic |
| Current between LX and PZN with zc_comp disabled, 4.0 V across them in both polarities | at most 10 | 0.0108 | 0.0043 | 0.221 | nA | schematic | met on the schematic |
| Wrong SIGN samples of zc_comp over 64 PZP-high and PZN-high flips with the edges moved by 0.61 ns, worst of the whole-IP solver settings | at most 0 | 0 | 0 | 0 |  | schematic | met on the schematic |
| Model net power against the SSHI expression with the model's own flip efficiency, Voc = 1.0 V, worst of VR = 1.5, 2.0, 2.5, 3.0, 3.5 and 4.0 V, each point on block parameters read at its VR | at most 5 | 2.99 | 2.5 | 4.07 | % | model, on block benches of schematic + extracted core | met on the schematic |

The core configuration, `signoff run signoff/enkflipbridge_core.toml`, holds the drawn core to zero DRC errors and an LVS match and judges the offset row on its extracted netlist; it ended in SIGNOFF PASS in the same job. Longer runs outside CI are in doc/records.md (restart at both rail ends at slow and fast, eight cycles at VR = 4.0 V, cold start at Voc = 1.9 V, zc_comp's sign decision over 20 mismatch samples; all met) and doc/crossings.md (each block's shortest bench at the crossings of the ranges).

## Against the SSHI expression

The ideal output of parallel SSHI with flip efficiency eta is P = 2 Cp f VR (2 Voc - (1 - eta) VR). The table holds each corner's power run (VR = 3.0 V) against it, with the eta that the flip bench read at the calibrated code in the same run, and against a charge balance of the run's own half cycles. All figures are multiples of Pavs = 10 uW.

| | Typical | Slow | Fast |
|---|---|---|---|
| eta, flip bench, code 32 | 0.697 | 0.699 | 0.694 |
| Expression with that eta | 6.55 | 6.58 | 6.50 |
| Net power, power bench | 6.37 | 6.39 | 6.28 |
| Control power from VR (control_ua x VR) | 0.061 | 0.052 | 0.076 |
| Reaching VR before control | 6.43 | 6.45 | 6.36 |
| Flip start after the source current's zero (flip_delay_us) | 194 us | 213 us | 190 us |
| Source charge between flips, of 2 Cp Voc (source_share_pct) | 99.00% | 98.84% | 99.04% |
| Voltage a flip leaves, of VR (after_flip_share) | 0.699 | 0.700 | 0.696 |
| Expression on that share and that voltage | 6.45 | 6.45 | 6.41 |
| Left over: expression on the run less what reaches VR | 0.020 | 0.006 | 0.054 |
| Worst charge lost between flips (charge_lost_pct), as power | 0.023 | 0.019 | 0.050 |

The expression assumes that each flip starts at the source current's zero. In the circuit the flip starts once the active diode's ON falls, and ON falls only after the reversed source current has pulled VNVC to within about a millivolt of VR, about 200 us after the zero, so between flips the source moves about 1% less than 2 Cp Voc. Written with that share and with the voltage each flip actually leaves, 2 VR (2 Voc share - (1 - after_flip_share) VR) / Voc^2, the expression closes to what reaches VR within 0.02 x at typical and slow. At fast it leaves 0.054 x, close to the 0.42% of 2 Cp Voc that the worst interval between flips loses in the charge balance (0.050 x as power) at 70 C. So the whole gap between the ideal expression and the output is the late flip (0.12 to 0.14 x), the control current (0.05 to 0.08 x) and, at fast, the charge lost between flips; doc/notes/sshi-gap-late-flip.md has the analysis. Flipping at the current zero instead would recover about 2% of the output; the design does not do it yet.

The model holds the same account at every rail (model_vr bench, each point on block parameters read at its VR). The gap between the model's net power and the expression with the model's own eta is at most 2.99% at typical, 2.50% at slow and 4.07% at fast (VR = 4.0 V in each case), against the 5% of the row. With the turn-off delay removed the fast gap at 4.0 V falls to 2.54%, and with the control current, the NVC drop and the comparator threshold also removed to 0.03%, which checks the model's own arithmetic against the expression.

## Logic

flip_cal is synthesisable SystemVerilog (rtl/flip_cal.sv) on the 1.8 V rail, clocked at 1 MHz. Its figures from the same run:

| Figure | Value | Source |
|---|---|---|
| Failed checks of the self-checking bench around the model (19 checks, each of which saw its event) | 0 | logic bench, Verilator |
| Output bits not 0 or 1 with reset held and every other input unknown, and after release | 0 | reset test, Icarus |
| Routing violations, stock OpenROAD flow, sky130hd, 1 MHz | 0 | flow |
| Worst setup slack, slow / fast corner, 5% derate | 795 / 798 ns | flow |
| Worst hold slack, slow / fast corner, 5% derate | 0.72 / 0.098 ns | flow |
| Core area, cells (with fill and tap cells) | 18 956 um2, 834 | flow |
| Power estimate of flip_cal at 1 MHz, typical library, activity of one 10 ms vibration cycle | 11.6 uW | flow (estimate) |
| Logic-rail power of the transistor parts, VR = 3.0 V, typical / slow / fast | 0.0013 / 0.0007 / 0.0088 uW | power bench |

The flow's figure is an estimate: OpenSTA's power report on the routed netlist with nominal RC and the switching activity of an Icarus run of the logic over one vibration cycle, which the flow script runs itself. Of the 11.6 uW, 54.5% is the clock tree and 43.6% the flip-flops, nearly all internal power of the 1 MHz clock; the logic has no clock gating, and gating the clock between the timed events would take most of it away. It is drawn from VDD, the microcontroller's always-on rail, not from VR; beside the 63.7 uW of net output at typical it is not small, and a system budget should count it. The transistor figure covers only the level shifters and drivers on VDD, because the co-simulated logic draws nothing in ngspice; at the fast corner with VR = 1.5 V it rises to 0.69 uW, where VCC sits below VDD and the VDD-side inverters of the level shifters see an input high of only 1.5 V.

RST_N is asserted asynchronously and has no synchroniser, so its release must meet setup and hold to CLK.

## Behavioural model

model/ holds a real-number SystemVerilog model of the plant (model/enk_plant.sv) around the real rtl/flip_cal.sv, run under Verilator. The transducer is a sine current into Cp; the NVC and active diode form a rectifier with a measured drop, threshold and turn-off delay; the flip is a damped LC half period through the measured loop resistance, started and ended by flip_cal's outputs at its clock; at switch-off the downstream device opens first and the residual current finishes through the body diode and Cp; zc_comp's decision is the sign of the residual current through its measured delay, offset and signed polarity; and the control current is drawn from VR. The step is 10 ns through a flip and 1 us between flips.

The `model` bench reads the parameters from short block benches of the same netlists at the same corner (benches/model), runs the model from reset at VR = 3.0 V, and prints the flips to settle within one code of the optimum. At typical it also runs the whole IP on transistors at the model's optimum code for the agreement row. The parameters it read in the run above:

| Parameter | Typical | Slow | Fast | Block bench |
|---|---|---|---|---|
| Flip-loop resistance, inductor included (ohm) | 22.8 | 22.6 | 23.0 | flip |
| Switch resistance (ohm) | 2.75 | 2.63 | 3.01 | flip |
| Switch body diode, LX clamp (V) | 0.730, 1.34 | 0.772, 1.43 | 0.678, 1.24 | flip |
| NVC drop at 126 uA (mV) | 9.8 | 9.5 | 10.5 | nvc |
| Active-diode threshold (mV) | 20.4 | 16.8 | 26.2 | ad |
| Active-diode turn-off delay after the current zero (us) | 165 | 152 | 188 | ad |
| PZP_LOW trip point (V) | 0.834 | 0.734 | 0.917 | ls_down |
| zc_comp delay (ns), offset (mV) | 116, -1.87 | 184, -0.12 | 78, -4.06 | zc_decision, zc_offset |
| SIGN after a positive / negative LX step | 1 / 0 | 1 / 0 | 1 / 0 | zc_decision |
| Control current between flips (uA) | 0.155 | 0.129 | 0.225 | supply |
| zc_comp idle current (nA) | 0.011 | 0.004 | 0.221 | zc_idle |

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Flips from reset to within one code of the optimum (settle_flips) | 6 | 6 | 6 |
| Optimum code (highest model flip efficiency over 16 to 47) | 31 | 31 | 31 |
| Model flip efficiency at the optimum | 0.697 | 0.699 | 0.695 |
| Model net power over Pavs, VR = 3.0 V | 6.40 | 6.45 | 6.30 |
| Transistor net power at the model's optimum code | 6.37 | | |
| Agreement (agreement_pct) | 0.43% | | |

The code then dithers between 31 and 32, as the counter steps once a flip; the transistor trim searches turn at 32. The supply bench reads the control current with the transducer frozen and the switch off, 0.155 uA at typical, while the whole-IP run averages 0.205 uA over the cycle, which also holds the draw during conduction and at each flip; the bootstrap's 35.8 pC a flip (doc/notes/flip-switch-low-rail.md) accounts for about 7 nA of the difference, and the rest has not been broken down. The 0.05 uA that the model leaves out is worth 0.015 x Pavs, about half of the 0.43% by which the model stands above the transistors.

## Plots

Drawn by `python3 doc/plot_datasheet.py build/signoff/enkflipbridge` (doc/plot_datasheet.py, `make datasheet-plots`) from the folder of the clean-clone run of commit f180043 on 2026-12-23; no waveform is committed.

![Net power against VR](power_vs_vr.png)

Net power over Pavs against VR at Voc = 1.0 V: the model (solid) on block parameters read at each VR, the SSHI expression with the model's own eta (dotted), and the transistor power runs at VR = 1.5, 3.0 and 4.0 V (dots). The switch's gate drive follows VR, so eta falls from about 0.70 at 3.0 V to 0.66 at 1.5 V.

![Calibration from reset](calibration.png)

The width code from reset (24) in the model at each corner, VR = 3.0 V, with the model's optimum dotted. The three corners give the same codes: six flips to come within one code of the optimum.

![Cold start](coldstart.png)

Cold start at the slow corner, 0 C, Voc = 2.0 V, Cr = 1 uF, logic rail off: VR and the bias node IBAD against time. The rail charges passively through the pass device's diode until the bias starts at about 22 ms; VR passes 1.5 V at 43.5 ms.

![One flip](flip.png)

One flip at typical, VR = 3.0 V, code 32, from the power bench's 20 ms run: the transducer voltage, the inductor current (positive from PZP into LX), the switch gates GX and GN on S and LX. The downstream device (GX here) opens at the current's zero, 31 us after the start, and GN 3 clocks later. After both open, LX rings at 1.37 MHz with the inductor and the capacitance at LX (winding and switch, about 13 pF by that frequency), from about 1.4 V peak at 40 us to 0.1 V at 105 us and to nothing visible by 300 us, as read from the same run's waveform. That tank holds about 15 pJ and leaves PZP - PZN unmoved.

![Drawn core](core.png)

The drawn core, ad_comp (left) and bias, from the GDS that `make layout` builds (doc/plot_core.py, `make core-plot`).

## Open items

In the run above both configurations ended in SIGNOFF PASS and every row of the specification was measured and met at every corner that it names; the three planted faults of signoff/enkflipbridge.toml and the one of signoff/enkflipbridge_core.toml were each caught. signoff/pending, which CI prints, then held one row, for this datasheet, which was not yet written; it holds none now. The whole of `.ci/run` took 22.2 minutes on 8 cores in that run. The clean-clone run of 6ea8941 printed the same table, ended in SIGNOFF PASS for both configurations with every planted fault caught, and took 22.7 minutes. What remains open in the design:

- The table above describes the circuit of f180043. The present circuit (3.6 mm switch with a gentle first gate edge, balance capacitor on PZP, drawn nvc, ad_pass, flip_sw and flip_drv) is described in the README with the power runs made for it; the whole-IP benches simulate the extracted nvc and ad_pass and the schematics of flip_sw, flip_drv, zc_comp and ls_down, with wire loads in spice/enkflipbridge.spice standing for the wires between the blocks. signoff/pending lists what is open.
- The flip starts about 200 us after the source current's zero, which costs about 2% of the output (see above).
- flip_cal has no clock gating; the flow's estimate of its power is 11.6 uW from VDD at 1 MHz.
- The hold slack at the fast corner is 0.098 ns with the 5% derate.
- The model's control current is the between-flips figure of its supply bench, 0.05 uA below the whole-IP average at typical.
- LX has been read only at VR = 3.0 V and the slow corner (Pins). At VR = 4.0 V the same clamp voltage would put about 5.4 V from drain to gate on zc_comp's foot switches, which float with LX while EN is low, close to the 5.5 V limit of the thick oxide (doc/notes/zc-idle-leak.md); no run reads it.
