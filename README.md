# enkflipbridge

enkflipbridge is a parallel-SSHI rectifier for a piezoelectric transducer, for the always-on domain of a harvester-powered microcontroller, on SKY130 at transistor level. A cross-coupled NVC folds the transducer voltage onto VNVC and an active diode passes it to the rail VR. At each end of conduction a back-to-back NMOS switch closes the loop from PZP through an off-chip 1 mH inductor to LX and PZN for about half a resonant period, which inverts the charge on the transducer capacitance Cp instead of wasting it. A comparator then reads whether LX steps above or below PZN as the switch opens, which gives the sign of the residual inductor current, and the logic steps the 6-bit width code one clock up or down. Ideally the delivered power is P = 2 Cp f VR (2 Voc - (1 - eta) VR), where eta is the flip efficiency, against Pavs = Cp f Voc^2 for any plain bridge.

```
   Ip || Cp (off-chip)            L = 1 mH, 20 ohm, 10 pF winding (off-chip)
 PZP o-------------o PZN      PZP o---/\/\/--^^^^---o LX
  |                 |                                |
  +----+  nvc  +----+                     flip_sw (back-to-back NMOS on S)
       | VNVC                          LX o--||--S--||--o PZN
    ad_pass ---- VR (Cr)                      GX    GN
       | GATE                                  ^  flip_drv (bootstrapped on S)
    ad_comp <- IBAD - bias - IBZC -> zc_comp (LX against PZN)
       | ON                                    | SIGN
    ls_down -> AD_ON_N    ls_down(PZP) -> PZP_LOW
       \_____________ flip_cal (SystemVerilog, 1 MHz) ____/--> FLIPX FLIPN FLIP CMP_EN CODE[5:0]
```

## Results

The circuit has since changed: the switch is 3.6 mm a device with a gentle first edge of its gates, nvc carries a balance capacitor, the well devices moved into spice/*_wells.spice, and nvc, ad_pass, flip_sw and flip_drv are drawn, of which the whole-IP benches simulate the extracted nvc and ad_pass (merged fingers) and the schematics of flip_sw and flip_drv (signoff/pending). The power bench on this circuit (`signoff sim signoff/enkflipbridge.toml power --corner C --at vdd=1.5,3.0,4.0` at each corner, run before the landing's CI) reads:

| Corner | Net power over Pavs, VR = 1.5 / 3.0 / 4.0 V | Least PZP or PZN voltage (pz_min, at least -0.3 V) | VR pin's peak in flips | Control current at 3.0 V | Code | CPU of the 20 ms run |
|---|---|---|---|---|---|---|
| typical | 4.50 / 6.63 / 6.59 | -0.241 V | 0.23 mA | 0.206 uA | 32 | 116 to 134 s |
| slow | 4.48 / 6.63 / 6.60 | -0.291 V | 0.24 mA | 0.188 uA | 32 (33 at 1.5 V) | 106 to 134 s |
| fast | 4.49 / 6.55 / 6.47 | -0.170 V | 0.22 mA | 0.265 uA | 32 | 108 to 110 s |

At typical and VR = 3.0 V the voltage each flip leaves is 0.714 VR (after_flip_share, against 0.699 with the 1.8 mm switch), and the SSHI expression on the run's own voltages gives 6.85 x against 6.63 x net. The flip starts 209 us after the source current's zero, so the source moves 98.86% of 2 Cp Voc between flips (0.14 x), and the control current takes 0.06 x, which leaves 0.02 x, about the charge that the worst interval between flips loses (0.20%). The table below is from the clean-clone run of f180043, on the earlier circuit.


Every figure below comes from the full sign-off run `signoff run signoff/enkflipbridge.toml` that `.ci/run` made on a clean clone of commit f180043 on 2026-12-23 (SIGNOFF PASS, with the three planted faults caught; the core configuration signoff/enkflipbridge_core.toml ended in SIGNOFF PASS). Every whole-IP bench simulates the extracted netlists of ad_comp and bias (the drawn core) with the schematic netlists of the other blocks; the rows that the table marks "core" judge the extracted core alone. Corners are typical (tt, 27 C, VDD 1.8 V), slow (ss, 0 C, VDD 1.62 V) and fast (ff, 70 C, VDD 1.98 V), with VR at 3.0 V unless the row says otherwise. The datasheet, [doc/datasheet.md](doc/datasheet.md), has every row with its description, the SSHI account, the logic's figures, the model's parameters and the plots.

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| Net power over Pavs, Voc = 1.0 V, VR = 3.0 V | at least 3.0 | 6.37 | 6.39 | 6.28 | schematic + extracted core | met |
| Net power over Pavs, stretch | at least 5.0 (typical) | 6.37 | | | schematic + extracted core | met |
| Net power over Pavs at VR = 1.5 V | at least 1.0 | 4.37 | 4.34 | 4.35 | schematic + extracted core | met |
| Net power over Pavs at VR = 4.0 V | at least 1.0 | 6.21 | 6.25 | 6.07 | schematic + extracted core | met |
| Flip efficiency with the calibrated code | at least 0.60 | 0.697 (code 32) | 0.699 (code 32) | 0.694 (code 32) | schematic + extracted core | met |
| Flip efficiency at code 24 | reported | 0.613 | 0.613 | 0.615 | schematic + extracted core | |
| Reverse charge through the active diode | at most 3% | 8.5e-6% | 4.6e-4% | 3.7e-5% | schematic + extracted core | met |
| Charge lost over the worst interval between flips, of 2 Cp Voc | at most 2% (own row) | 0.19% | 0.16% | 0.42% | schematic + extracted core | met |
| Control supply current at VR = 3.0 V | at most 1.5 uA (typical) | 0.205 uA | 0.174 uA | 0.254 uA | schematic + extracted core | met |
| Conduction intervals a half cycle | exactly 1 | 1 | 1 | 1 | schematic + extracted core | met |
| Active-diode threshold, \|mean\| + 3 sigma, 40 samples, VR = 1.5 V | at most 20 mV (slow) | | 8.46 mV | | extracted core | met |
| Cold start to VR = 1.5 V with the bias started, Voc = 2.0 V, Cr = 1 uF | at most 60 ms (slow) | | 43.5 ms | | schematic + extracted core | met |
| Bias start-up, worst of a 10 ms ramp and a 1 us step | at most 1 ms | 0.030 ms | 0.031 ms | 0.021 ms | extracted core | met |
| Restart from reset with Cp discharged, VR = 3.0 V | at most 3 cycles (own row) | 1.90 cycles | | | schematic + extracted core | met |
| Reverse charge of one conduction end, 20 mismatch samples | at most 3% (own row) | 1.2e-3% | | | schematic + extracted core | met |
| Loop phase margin at the pass gate, 1 uA, VR = 1.5 and 4.0 V | at least 45 degrees (own row) | | 58.7 degrees (worst, slow, VR = 4.0 V) | | schematic + extracted core | met |
| zc_comp idle current between LX and PZN, 4.0 V both ways | at most 10 nA (own row) | | | 0.22 nA (worst) | schematic | met |
| Wrong SIGN samples of 64, each solver setting | at most 0 (own row) | 0 | 0 | 0 | schematic | met |
| Calibration: flips from reset to within one code of the optimum | at most 32 | 6 | 6 | 6 | model on block benches | met |
| Model net power against the transistors, VR = 3.0 V | at most 10% (typical) | 0.43% | | | model and schematic + extracted core | met |
| Model against the SSHI expression, worst of VR = 1.5 to 4.0 V | at most 5% (own row) | 2.99% | 2.50% | 4.07% | model on block benches | met |
| Failed checks of the logic bench around the model | at most 0 | 0 | | | RTL and model, Verilator | met |
| Output bits unknown in the reset test | at most 0 | 0 | | | RTL, Icarus | met |
| Routing violations of flip_cal, stock OpenROAD flow, sky130hd | at most 0 | 0 | | | routed logic | met |
| Worst slack of flip_cal at the slow and fast corners, 5% derate | at least 0 ns | 0.098 ns (hold, fast) | | | routed logic | met |
| Logic-rail power of the transistor parts at VR = 3.0 V | reported | 0.0013 uW | 0.0007 uW | 0.0088 uW | schematic + extracted core | |
| Power estimate of flip_cal at 1 MHz, one vibration cycle's activity | reported | 11.6 uW (estimate) | | | routed logic, OpenSTA | |

The logic-rail power of the transistor parts covers the level shifters and drivers on VDD only, because the co-simulated logic draws nothing in ngspice. At the fast corner with VR = 1.5 V it rises to 0.69 uW, where VCC sits below VDD and the VDD-side inverters of the level shifters see an input high of only 1.5 V. The flow's estimate of flip_cal itself, 11.6 uW from VDD, is OpenSTA's power report on the routed netlist with the activity of the flow script's own Icarus run over one 10 ms vibration cycle; the clock tree (54.5%) and the flip-flops (43.6%) take nearly all of it, as the logic has no clock gating.

Against the SSHI expression: with the flip efficiency of 0.697 that the typical flip bench read at code 32, P = 2 Cp f VR (2 Voc - (1 - eta) VR) gives 6.55 x Pavs at VR = 3.0 V. The typical run delivers 6.37 x net, and its control current (0.205 uA from 3.0 V) takes 0.06 x, so 6.43 x reaches VR before control. The expression assumes that each flip starts at the source current's zero; in the circuit it starts 194 us after it (flip_delay_us), once the reversed current has pulled VNVC to within about 1 mV of VR and ON has fallen, so between flips the source moves only 99.00% of its 2 Cp Voc (source_share_pct). The expression on the run's own voltage after each flip (after_flip_share 0.699) with that share gives 6.45 x, within 0.02 x of the run, and the 1 - share left out is worth the 0.12 x between the ideal expression and the run (doc/notes/sshi-gap-late-flip.md). The charge balance of each interval between flips loses at most 0.19% of 2 Cp Voc at typical and 0.42% at fast, where it accounts for the 0.05 x left over. The datasheet gives the account at each corner.

The cold start reaches VR = 1.5 V at 43.5 ms at the slow corner, with the bias started at 21.5 ms, against 60 ms; the recorded run at Voc = 1.9 V, 0.1 V below the row's, takes 48.7 ms (doc/records.md). The plan's estimate, with each cycle adding 4 Cp (Voc - V') to Cr and conduction starting at V' = max(1.2 V, VR + 0.05 V), is about 52 ms. Before this figure could be measured, the unpowered switch was found floating on S and ringing with the inductor, which held the solver to steps of tens of nanoseconds (doc/notes/cold-start-floating-switch.md).

The whole of `.ci/run` took 22.2 minutes on 8 cores for this run, with nothing else running on the machine. The clean-clone run of 6ea8941, whose changes touch only how the measurement code runs the model's binaries, printed the same datasheet table (`doc/plot_datasheet.py --table`), ended in SIGNOFF PASS for both configurations with every planted fault caught, and took 22.7 minutes. The power bench's 20 ms whole-IP runs took 151 to 245 CPU seconds (cycles_cpu_s) at every corner and VR. Benchmark figures of the specification's plan are 30 minutes for CI and 5 CPU minutes for a 20 ms run.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| PZP, PZN | inout | Transducer terminals; the inductor connects PZP to LX |
| LX | inout | Switch node, the inductor's other end |
| VR | output | Rectified rail, the pass device's drain, to Cr |
| VCC | supply | Control supply, tied to VR outside the IP |
| VDD, VSS | supply | 1.8 V logic rail and ground |
| CLK, RST_N | input | 1 MHz clock and active-low reset of the logic |
| FLIP_EN | input | Low runs the plain active bridge |
| CODE_LOAD, CODE_IN0..5 | input | Loads a stored width code (16 to 47, only between flips) |
| CODE0..5 | output | Present width code |

## Leaf cells

| Cell | Ports | Function |
|---|---|---|
| nvc | PZP PZN VNVC VSS | Cross-coupled NVC, 9.8 mV drop at 126 uA (typical, VR = 3.0 V, the model bench's nvc deck in the run above), 25.2 mV at VR = 1.5 V, slow and cold (crossing bench, doc/notes/nvc-low-rail.md), with a 10.9 pF MIM from PZP to VSS that balances the switch's capacitance on PZN through a flip. Drawn |
| ad_pass | VNVC VR GATE VSS BODY | 300 um / 0.5 um PMOS pass, body switched to the higher of VNVC and VR; its vertical PNPs are in spice/ad_pass_wells.spice. Drawn |
| ad_comp | VNVC VR GATE ON IB VCC VSS | Common-gate comparator driving GATE as a linear loop at a +6 mV threshold; ON is high while the pass conducts and falls below 0.1 to 0.4 uA. Drawn |
| bias | VCC VSS IBAD IBZC | Beta multiplier on res_high_po_0p35 with start-up; sources about 50 nA into each IB pin. Drawn |
| zc_comp | LX PZN EN FLIP SIGN IB VCC VDD VSS | Sign of the residual current, sampled about 150 ns after FLIP falls and held on SIGN; each input divider has its own foot switch, so nothing joins LX and PZN while EN is low |
| flip_drv | FLIPX FLIPN GX GN S VCC VDD VSS BOOT | Bootstrapped gate drivers floating on S, with S held at VSS between flips, and through 294 kohm while the logic rail is off. Each gate first rises through 100 kohm, so that LX and S charge at under 1 mA, and the 80 um pull-up takes over 330 to 660 ns later; switch-off stays at 2 ns. 233 pF bootstrap, 20 times the switch gates. Its well diodes are in spice/flip_drv_wells.spice |
| flip_sw | LX PZN GX GN S VR VSS | Two 3.6 mm NMOS on S in a deep n-well on VR, LX clamps to VSS and VR rated for 60 mA; its vertical NPNs and well diodes are in spice/flip_sw_wells.spice. Drawn |
| ls_down | A Y VDD VSS | Thick-oxide inverter on VDD; ON becomes AD_ON_N and PZP becomes PZP_LOW |

Because ls_down inverts, flip_cal takes the active diode's state as ad_on_n.

## Drawn leaves

Six leaves are drawn by short Magic Tcl scripts in layout/, which place the kit's devices through Magic's device generators and wire them by hand, with the shared procedures of layout/draw.tcl. `make layout` writes build/layout/CELL.gds for ad_comp, bias, nvc, ad_pass and flip_sw, and build/merged/CELL.spice for the power leaves, in which layout/merge.tcl joins identical parallel fingers with Magic's own ext2spice merge and keeps every extracted capacitor. The matched leaves (ad_comp, bias) stay finger by finger, because kit devices copied with m share one mismatch draw.

| Leaf | Layout | Configuration | Netlist in the whole-IP benches |
|---|---|---|---|
| ad_comp, bias | input units and mirrors common-centroid with dummies, guard rings | signoff/enkflipbridge_core.toml (offset) | extracted, per finger |
| nvc | the pairs side by side, the NMOS in a p+ ring on VSS inside an n-well ring, the balance capacitor as six MIM units | signoff/enkflipbridge_rectifier.toml (reverse charge), signoff/enkflipbridge_flip.toml | extracted, merged |
| ad_pass | 30 fingers with the body switches in the same well, a p+ ring on VSS | signoff/enkflipbridge_rectifier.toml | extracted, merged |
| flip_sw | six rows of LX and PZN finger pairs sharing S strips in one deep n-well on VR, LX and PZN plates on the fourth and fifth metals, each clamp in its own ring | signoff/enkflipbridge_flip.toml (flip efficiency) | extracted, merged |
| flip_drv, zc_comp, ls_down | not drawn | | schematic |

A leaf holds only the devices that its layout draws. The well devices that silicon has and no layout draws as a device (the vertical NPNs of flip_sw's drains, the p-well and deep n-well diodes of flip_sw and flip_drv, the vertical PNPs of ad_pass) are subcircuits in spice/*_wells.spice, which spice/enkflipbridge.spice and the block benches instantiate beside their leaves. Magic writes the floor of each well junction as a capacitor, so the devices of spice/flip_sw_wells.spice carry the kit's DC current with no floor capacitance and keep only the sidewalls, which Magic leaves out. Moving the well devices out of the leaves changed nothing at the old sizes: the typical flip bench read the same VR charge (1.39 pC and -6.44 pC in the two polarities, -5.54 nC at code 24) and the cold start the same 43.5 ms before and after (`signoff sim` of block_flip_one at typical and of coldstart at slow, on 62b17c4 and on the moved netlists).

![Drawn core](doc/core.png)

doc/core.png is made from the built GDS by `make core-plot` (doc/plot_core.py, run with $PYTHON_EXE for its klayout module).

## Use

The main job runs the power bench at the typical corner, which first runs the trim search and then prints net power over Pavs with the other figures of that bench:

    make power

The tests, which `.ci/run` calls, build the netlists, the logic and the layouts and run the measurement and logic tests:

    make test

The behavioural model, its logic bench and the flow build and run on their own:

    make model      # build/model/model_top, the plant of model/ around rtl/flip_cal.sv
    make logic      # build/logic/logic_tb, the self-checking bench of flip_cal around the model
    make flow       # the stock OpenROAD flow on flip_cal into build/flow

`signoff sim signoff/enkflipbridge.toml model --corner slow` runs the block benches of benches/model at that corner, writes the model's parameters and prints the calibration from reset, and at typical also runs the whole IP on transistors for the agreement figure.

Two longer jobs are recorded runs outside CI. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (benches/crossings.toml) and writes doc/crossings.md. `make records` runs the restart bench at VR = 1.5 and 4.0 V at the slow and fast corners, eight cycles from reset at VR = 4.0 V, slow, the cold start at Voc = 1.9 V and zc_comp's sign decision over 20 mismatch samples, and writes doc/records.md.

## Simulation notes

The 1 MHz clock reaches the co-simulated logic as a digital stream (an XSPICE d_osc in the testbench), so CLK of the top level is a digital node. As an analog source every clock edge would be a breakpoint of the analog solver, which made a 20 ms run about 30 times slower. d_cosim cannot take Icarus back in time when the analog solver rejects a step, so the logic then runs ahead by that step and the shim prints "time reversal". The command benches count these events and print them as cosim_reversals.

The whole-IP rig (benches/rig/ip_bench.cir) writes the off-chip 1 mH inductor as 1 uH in series with a voltage source of 999 times the voltage across it: the same inductor, whose truncation error ngspice then judges at a thousand times the voltage. Written as one 1 mH element, a ringing of a few nanoamperes held the timestep near 40 ns wherever nothing damped the inductor's resonance with LX, as in the cold start (doc/notes/cold-start-floating-switch.md). The LX clamp diode of flip_sw leaves out its perimeter, because runs stopped at exactly the forward bias where the kit model's sidewall charge changes form; its 7 fF is nothing beside the 19 pF at LX.

Whole-IP runs use the gear method with abstol = 1e-13, because the trapezoidal rule rang on the inductor's node and put a sawtooth on the signed pin currents. enkflip/solver.py holds these settings. Where the timestep collapses in the body-diode tail of an early switch-off, a run is repeated with abstol = 1e-12 and then with gmin = 1e-11 added, and the benches print the number of repeats as solver_retries. zc_comp's sign bench runs under each of these settings.

The power bench signs the pass device's probe current by the voltage across the pass, because the probe reads only the magnitude of the channel current. It also balances the charge of each interval between flips (source, Cp and VR) and prints the worst loss as charge_lost_pct.

## Tools

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog (with the ivlng library of ngspice), Verilator, xschem, Magic, Python 3 with NumPy and pytest, the SKY130 PDK under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with its sky130hd platform (OpenROAD and Yosys), and `signoff`, the sign-off command of this machine, which also runs Netgen and KLayout for the drawn core. `signoff run signoff/enkflipbridge_core.toml` and `signoff run signoff/enkflipbridge.toml` judge every row of the specification. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. The datasheet's plots are drawn with matplotlib (doc/requirements.txt) by `make datasheet-plots RUN=build/signoff/enkflipbridge`, which CI does not need.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, one schematic and symbol each |
| layout/ | Magic scripts of the drawn core |
| spice/ | The top level, enkflipbridge, in SPICE |
| rtl/ | flip_cal and its d_cosim wrapper, with a directed Icarus testbench, the reset test and the activity testbench of the flow |
| model/ | The behavioural model in real-number SystemVerilog and the logic bench around it |
| flow/ | The flow script, its configuration and constraints, and the OpenROAD scripts that read its figures |
| benches/ | Decks and command benches of the rows, block benches in benches/blocks, the model's block benches in benches/model, the crossing configuration |
| enkflip/ | Measurement code of the command benches |
| signoff/ | The two configurations, the copies of the locked limits and the pending list |
| tests/ | Tests of the measurement code, their cases, and the planted faults |
| doc/ | The datasheet and its plotting script, design review table, design notes, the crossing and record tables, the picture of the core |
