Design review
=============

The plan was reviewed twice before any circuit existed, each time by working concrete cases through the
specification and the plan. Every finding below failed on the plan as first written and was fixed there.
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
       Run: all met on the schematic; threshold 7.73 mV at |mean| + 3 sigma (every sample positive), one conduction interval a half cycle and no reverse charge at every corner. The extracted core is not drawn yet.
   * - No flip ever starts while VR exceeds 2 Voc. From reset with Cp discharged at Voc = 1.0 V and
       VR = 3.0 V the transducer never conducts, so no conduction end triggers a flip.
     - severe
     - flip_cal times the pzp_low intervals and flips at the predicted voltage peak, with a 12 ms
       time-out.
     - restart bench. Run: conduction after 1.95 cycles at typical. VR = 1.5 and 4.0 V and the other corners not yet run.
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
     - Once ad_comp and bias are drawn, the power bench instantiates their extracted netlist at every
       corner and fails where it is missing.
     - not built yet: the layout does not exist, and the item stands in signoff/pending.
