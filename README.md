# enkflipbridge

enkflipbridge is a parallel-SSHI rectifier for a piezoelectric transducer, for the always-on domain of a harvester-powered microcontroller, on SKY130 at transistor level. A cross-coupled NVC folds the transducer voltage onto VNVC and an active diode passes it to the rail VR. At each end of conduction a back-to-back NMOS switch closes the loop from PZP through an off-chip 1 mH inductor to LX and PZN for about half a resonant period, which inverts the charge on the transducer capacitance Cp instead of wasting it. A comparator then reads whether LX steps above or below PZN as the switch opens, which gives the sign of the residual inductor current, and the logic steps the 6-bit width code one clock up or down. Ideally the delivered power is P = 2 Cp f VR (2 Voc - (1 - eta) VR), where eta is the flip efficiency, against Pavs = Cp f Voc^2 for any plain bridge.

```
   Ip || Cp (off-chip)            L = 1 mH, 20 ohm (off-chip)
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

RESULTS_TABLE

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

## Use

The main job runs the power bench at the typical corner, which first runs the trim search and then prints net power over Pavs with the other figures of that bench:

    make power

The tests, which `.ci/run` calls, build the netlists and the logic and run the measurement and logic tests:

    make test

## Tools

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog (with the ivlng library of ngspice), xschem, Python 3 with NumPy and pytest, the SKY130 PDK under PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff run signoff/enkflipbridge.toml` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, one schematic and symbol each |
| spice/ | The top level, enkflipbridge, in SPICE |
| rtl/ | flip_cal and its d_cosim wrapper, with a directed Icarus testbench |
| benches/ | Decks and command benches of the rows, block benches in benches/blocks |
| enkflip/ | Measurement code of the command benches |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| doc/ | Design review table and design notes |
