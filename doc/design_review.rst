Design review
=============

The plan was reviewed twice before any circuit existed, each time by working concrete cases through the
specification and the plan, and the first landed circuit was reviewed from its netlists and waveforms.
Every finding of the plan reviews failed on the plan as first written and was fixed there.
The last column names the test or run that covers the finding and gives the result of its latest run, or
says that it has not yet run. Results quote the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - Threshold against pass drop. Typical, Voc = 1.0 V, VR = 3.0 V: the fully-on pass drops only 1.7 mV,
       so a negative offset never opens the pass and a small positive one makes a switched gate chatter.
     - severe
     - A compensated linear loop holds VNVC - VR at a designed +6 mV with sigma of at most 1.5 mV, and ON
       comes from the loop's own decision.
     - ad_offset (40 samples, slow, VR = 1.5 V), ad_stability, reverse_charge, ad_mismatch.
       Run: all met on the schematic; threshold 7.73 mV at \|mean\| + 3 sigma (every sample positive), one conduction interval a half cycle and no reverse charge at every corner. The extracted core is not drawn yet.
   * - No flip ever starts while VR exceeds 2 Voc. From reset with Cp discharged at Voc = 1.0 V and
       VR = 3.0 V the transducer never conducts, so no conduction end triggers a flip.
     - severe
     - flip_cal times the pzp_low intervals and flips at the predicted voltage peak, with a 12 ms
       time-out.
     - restart bench. Run: the restart row at typical, VR = 3.0 V, in the clean-clone run of the README.
       At slow with 4.0 V the start first never conducted, because a prediction from one measured level
       placed the flip off the peak; flip_cal now waits for both levels
       (doc/notes/restart-slow-4v0-late-flips.md). Recorded runs at slow and fast with 1.5 and 4.0 V:
       doc/records.md.
   * - Early switch-off at code 24 stalls conduction at VR = 4.0 V, because the residual current runs from
       VSS to VR through the LX clamp and bypasses Cp.
     - severe
     - The downstream device opens first and the other 3 clocks later, CODE_LOAD takes 16 to 47 only
       between flips, and the LX clamps are rated for 33 mA.
     - flip bench (efficiency at code 24), function rows at VR = 4.0 V. Run: efficiency at code 24 is 0.607 to 0.609 over the corners at VR = 3.0 V, and net power at VR = 4.0 V is 2.70 to 3.64 x Pavs. The recorded run from reset at VR = 4.0 V, slow, not yet run.
   * - Gate drive at slow, 0 C. A small bootstrap and a diode charger leave 2.45 V of gate drive and an
       efficiency near 0.57.
     - moderate
     - Bootstrap of at least 20 times the gate capacitance, charged through a switch with S held at VSS,
       switch sized at Vgs = 0.95 VCC, and the damped expression for the loop budget.
     - flip_efficiency at every corner. Run: 0.685 to 0.690 with the calibrated code at every corner.
   * - Cold start without margin at slow, 0 C, Voc = 2.0 V, because conduction cannot start below about
       1.2 V while the gate rests at VSS.
     - severe
     - Bias and ad_comp control the gate from VCC = 0.9 V, with a native-NMOS path held in reserve.
     - cold_start. Run: 43.7 ms at slow, with the bias started at 24.5 ms. The margin run at Voc = 1.9 V not yet run.
   * - CPU time of the locked runs approaches the 30-minute aim.
     - moderate
     - One typical power run is timed, trim runs cover at most 100 us, and signoff runs benches in
       parallel.
     - CI time recorded in the README. Run: 11 minutes for .ci/run on 8 cores in the clean-clone run named in the README, with a 9-minute cold start and a 20 ms whole-IP run of 44 s at typical.
   * - Restart flips at the interval's middle. After the first restart flip the next voltage peak falls at
       the end of the new interval, so a second flip at its middle undoes the first, and in steady running
       the literal rule adds a flip in every half cycle.
     - severe
     - Only the first restart flip uses the middle. Later ones fire half a measured period after the
       previous flip, and restart is disarmed for one full period after any conduction end. Intervals
       cut short by a restart flip are kept out of the period estimate.
     - rtl/tb/flip_cal_tb.sv (restart timing and disarm) and the restart bench. Run: testbench passes, and the restart bench conducts after 1.95 cycles.
   * - Idle flips walk the code to 63. With no vibration for 1 s the sign is set by offset alone, and a
       63 us pulse with an inductor 3% low returns Cp to its own polarity, so the code can lock there.
     - severe
     - The counter saturates at 16 and 47, the range already imposed on CODE_LOAD.
     - rtl/tb/flip_cal_tb.sv (saturation at 16 and 47). Run: testbench passes.
   * - Cold-start charge lost to the substrate. A p+ junction into an n-well on VR (the pass body, the LX
       clamp) is the emitter of a vertical PNP that the device models omit, so ngspice delivers charge to
       VR that the silicon loses.
     - severe
     - The pass body follows the higher of VNVC and VR, and the kit's vertical PNP is in the netlist at
       the pass and at the LX clamp to VR.
     - cold_start with the PNPs in the netlist. Run: 43.7 ms. The first LX clamp was itself a PNP emitter on VR and held a cold start near 10 mV, so the clamp is now an NMOS channel from LX to VR.
   * - Net power is never judged with the extracted core, so wiring capacitance at GATE could make the loop
       chatter on silicon while every schematic row passes.
     - moderate
     - ad_comp and bias are drawn by layout/ad_comp.tcl and layout/bias.tcl, and every bench of the whole IP
       simulates their extracted netlists (the layout keys in signoff/enkflipbridge.toml).
     - enkflipbridge_core (DRC, LVS, ad_offset_drawn) and every row of enkflipbridge. Run: DRC clean and LVS matched in the core configuration, ad_offset_drawn 8.46 mV (slow, VR = 1.5 V, 40 samples); the whole clean-clone sign-off has not been run on this circuit yet.
   * - zc_comp's input dividers sit across the transducer. The two 245 kohm chains met at one foot, which
       floated while CMP_EN was low, so 490 kohm joined LX (PZP through the inductor) and PZN all cycle:
       13% of the source's charge a half cycle at VR = 3.0 V, and half the output at 4.0 V.
     - severe
     - Each divider has its own foot switch, so nothing joins LX and PZN while the comparator is off.
     - zc_idle_leak (at most 10 nA, both polarities), charge_lost (at most 2% of 2 Cp Voc over each interval
       between flips) and the planted fault zc_foot_joined. Run: zc_idle_leak 0.011 / 0.0043 / 0.22 nA (typical / slow / fast) against 7.9 to 9.0 uA before; charge_lost 0.18% at typical, VR = 3.0 V (power bench, signoff sim at typical); the fault read 7.1 to 9.0 uA by hand.
   * - Reverse charge read from a device probe, which gives the magnitude of the channel current, so the
       reverse_charge row read 0% without seeing either direction.
     - severe (measurement)
     - The power bench signs the probe by the voltage across the pass.
     - tests/test_charge.py: a synthetic current that reverses gives its known reverse share, and the
       unsigned probe gives zero. Run: tests pass; reverse charge 1.0e-5% at typical, VR = 3.0 V.
   * - Trapezoidal ringing on the inductor's node: a 17 uA sawtooth with a period of two steps on the VR and
       VCC pin currents through every half cycle in which PZN is high.
     - moderate (simulation)
     - Whole-IP runs use the gear method (enkflip/solver.py), with gear retries after a timestep collapse.
     - The charge_lost and reverse_charge figures. Run: no alternation left on the VR pin current outside
       conduction (typical power run), and the 20 ms run takes 72 CPU seconds at typical (cycles_cpu_s of the typical power run).
   * - The active diode's loop is shown stable only by counting pulses. Once measured, at a frozen 1 uA the
       loop sat at ON's trip point and relaxed with ON toggling rail to rail.
     - moderate
     - ad_comp's gate mirror is one unit and its gate load shorter, so ON stays high down to 0.1 to 0.4 uA
       and the loop regulates at 1 uA.
     - ad_phase_margin (benches/ad_loop.sp, Tian probe at the pass gate, 1 uA and 60 uA, VR = 1.5 and 4.0 V,
       at least 45 degrees). Run: 62.0 to 114 degrees at 1 uA over the three corners and VR = 1.5 and 4.0 V on the extracted core; 60 uA prints 180 (loop gain below unity).
   * - zc_comp's sample flop is judged by no row, and it read up to 13 of 64 samples wrong at the slow
       corner under the long steps of the whole-IP runs.
     - moderate
     - A 200 fF MIM capacitor on the master node, because a smaller chgtol only made the wrong reads rarer
       and made a 20 ms run more than five times slower.
     - zc_sign_errors (benches/zc_sign.py, 64 decisions under each solver setting of the whole-IP runs, none
       wrong). Run: 0 of 64 at every corner under each setting, and 0 over 20 mismatch samples at slow and fast (doc/records.md).
   * - A planted layout fault that LVS cannot see: swapping two identical sink units keeps the netlist.
     - moderate
     - The planted fault moves one sink unit's drain from NBD to NRD, so the merged widths differ by a unit.
     - fault ad_comp_sink_unit in enkflipbridge_core, fails = "lvs". Run: caught by LVS in the core configuration run by signoff run --only drc,lvs,pex,spec,faults.
   * - The transducer's common mode is kicked below VSS at each flip start (PZP to -1.36 V for about a
       nanosecond at typical, VR = 3.0 V), so the n+ junctions on PZP inject into the substrate.
     - moderate (observed)
     - Not fixed yet. A slower first edge of the gate drive and guard rings around the NVC and the switch
       are to be weighed when those blocks are drawn.
     - No row yet; the least voltage of PZP and PZN during a flip is not measured by any bench.
   * - The clean-clone run after flip_drv gained C3 and C4 stopped the typical power bench (a one-flip run at
       code 28, 223 us) and the restart bench with "Timestep too small" on lx_mid: after a short flip the
       inductor rang with the open switch's 9 pF alone, and lx_mid, between the ideal inductor and its loss,
       carried no capacitance.
     - severe (simulation; no figure)
     - The bench's inductor has its winding capacitance, 10 pF from PZP to LX (self-resonance near 1.6 MHz),
       in benches/rig/ip_bench.cir. doc/notes/inductor-winding-capacitance.md.
     - The power, flip and restart rows. Run: signoff sim of power and restart at typical, no solver retry at
       VR = 3.0 V; the clean-clone run is in the README.
   * - The 80 ms cold start at the slow corner does not finish in 40 minutes: from about 7 ms, in the first half
       cycle with PZN high, the solver takes steps of 30 to 70 ns. With the logic rail off M21 does not hold S,
       which floated at 0.29 V with the PZN-side device weakly on, and S (5 to 11 mV) and LX (2 to 9 mV) swung at the
       1.5 MHz resonance of the inductor with LX; a 30 kohm loss across the inductor did not stop it.
     - severe (the cold_start row had no figure)
     - 294 kohm of res_high_po from S to VSS in flip_drv holds S while the logic rail is off; the bench's
       inductor is written as L / 1000 with a 999-times voltage source, so that ngspice judges its truncation
       error at a thousand times the voltage. doc/notes/cold-start-floating-switch.md.
     - cold_start (slow) and the recorded run coldstart_margin_slow (doc/records.md). Run: signoff sim of
       coldstart at slow, 43.6 ms in 2.5 minutes; Voc = 1.9 V, 48.8 ms. The clean-clone run is in the README.
   * - With S held, one-flip runs of the trim search stopped with "Timestep too small" at LX = -0.100 V
       (typical, VR = 1.5 V; fast, 4.0 V, where all three solver settings failed): the forward bias at which
       the sidewall charge of the kit's LX clamp diode (php = 0.2 V) changes form. With the kit's 11 V diode
       the stop moved to -0.145 V, its own fc x php.
     - severe (simulation; the power bench failed at fast, 4.0 V)
     - D3 in flip_sw keeps its area and leaves out its perimeter (7 fF beside 19 pF at LX).
       doc/notes/cold-start-floating-switch.md.
     - The power bench at every corner and VR. Run: the clean-clone run of the README; no repeat at VR = 3.0
       or 1.5 V, and repeats recovered by the second setting at 4.0 V.
   * - Net power below the SSHI expression. Typical, VR = 3.0 V: the expression at the flip bench's eta of
       0.689 gives 6.39 x Pavs, and 6.27 x reach VR, while the charge balance between flips closes to 0.19%.
     - moderate (a loss of 2%; every power row is met)
     - Found, not changed: each flip starts 197.5 us after the source current's zero, once ON has fallen,
       so the source moves only 98.96% of 2 Cp Voc between flips; with that share the expression on the
       run's own voltages gives 6.29 x. doc/notes/sshi-gap-late-flip.md.
     - The power bench prints flip_delay_us, source_share_pct, sshi_run_ratio, conduction_drop_mv and
       after_flip_share at every corner and VR. Run: the clean-clone run of the README.
   * - Common-mode kick at the flip start. Typical, VR = 3.0 V, the flip that starts with PZN high: closing
       both devices in 2 ns charged LX, S and the p-well from PZN, so PZP fell to -1.16 V while the NVC's
       NMOS carried 15 mA from VSS and 15 mA left the VR pin. In the whole-IP run a second dip of -0.41 V
       followed in every flip from PZP high, as PZP floated past zero against the PZN side's capacitance.
     - severe
     - Each switch gate first rises through 100 kohm, so the high-side device's gate-drain capacitance holds
       the gate while LX and S charge at 0.2 to 0.8 mA, and the 80 um pull-up takes over after a 400 kohm,
       1.3 pF delay; switch-off stays at 2 ns. A MIM capacitor from PZP to VSS in nvc balances the two sides.
       doc/notes/flip-start-common-mode.md.
     - pz_min (own row, every corner at VR = 1.5, 3.0 and 4.0 V) and benches/blocks/flip_start.sp. Run:
       block_flip_start at the three corners and VR, first edge at -0.011 to -0.18 V and the VR pin at
       0.13 mA; pz_min in the power runs of this release before CI, -0.28 V at typical and -0.33 V at slow
       with 14.6 pF, then -0.24, -0.29 and -0.17 V at typical, slow and fast with 10.9 pF (README).
   * - The switch is an eighth of the flip loop: 2.75 ohm in 22.8 ohm, eta 0.697 against 0.730 for the
       inductor alone.
     - moderate
     - Both devices widened to 3.6 mm, the bootstrap to 233 pF (20.3 times the 11.4 pF of the gates, read
       from a gate-charge run), the clamps rated for 60 mA.
     - flip (every corner) and flip_efficiency_drawn. Run: the schematic flip bench reads 1.41 ohm and eta
       0.713 at typical; the drawn switch with its metal, 1.52 ohm by hand. flip_efficiency_drawn has no
       figure yet (signoff/pending).
   * - Well devices in drawn leaves: the NPNs and well diodes of flip_sw, the diodes on BOOT and the PNPs of
       ad_pass would fail LVS once drawn, and deleting them loses the NPN of the slow, hot flip.
     - severe
     - spice/flip_sw_wells.spice, flip_drv_wells.spice and ad_pass_wells.spice, instantiated beside their
       leaves in every simulated level; flip_sw's well devices carry the kit's DC current with no floor
       capacitance, which Magic extracts.
     - LVS of nvc, ad_pass and flip_sw. Run: flip bench and cold start equal before and after the move
       (README), rectifier configuration SIGNOFF PASS.
   * - Finger-by-finger extraction triples the whole-IP run time.
     - severe
     - layout/merge.tcl joins identical parallel fingers of the power leaves with Magic's merge and keeps
       every capacitor; the matched leaves stay per finger.
     - Run: ad_comp 90 devices to 25 with its 90 capacitors; nvc and ad_pass merged, LVS-matched; the
       20 ms power run at typical on the drawn nvc and ad_pass took 105 to 108 CPU s.
   * - No run sees the metal of the flip path.
     - moderate
     - flip_sw drawn with LX and PZN on fourth- and fifth-metal plates, and its own configuration.
     - Not yet covered: with resistance extracted the one-flip bench does not finish (signoff/pending).
   * - A ringback after the flip window turns the restart into a storm of flips (fast corner, half period
       38.5 us, weak excitation: 176 flips in 167 ms, no conduction).
     - severe
     - Edges inside a flip's lockout belong to the flip, short levels are refused inside a chain, and a
       chain whose flip moved nothing falls back to the timeout; the model's PZP kicks at switch-off.
       doc/notes/restart-ringback-storm.md.
     - logic bench checks restart_ringback_late and restart_no_progress (27 failures on the old logic, 0
       on the new), and the recorded run restart_weak_fast. Run: `signoff sim ... restart_weak --corner
       fast` by hand, conduction after 4.46 cycles, flips at least 0.50 of a period apart.
   * - Datasheet ranges: the LX clamp exceeds VR + 0.7 V, the first flip after reset takes PZP below
       -0.3 V, and restart fails below 42 Hz.
     - moderate
     - Pin ranges and frequency restated.
     - Run: restart, slow, terminals saved; restart at 20 Hz.
