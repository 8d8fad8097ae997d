# Flip switch resistance at VR = 1.5 V

The bootstrap of flip_drv charges from VCC, which is VR, so the gate drive of the flip switch follows the rail. At the VR = 1.5 V crossings the gates sat 1.43 V (fast_hot_1v5) and 1.45 V (slow_cold_1v5) above S, against 2.87 V at VR = 3.0 V. With two 1400 um by 0.5 um nfet_g5v0d10v5 devices in series the switch read 8.42 and 8.39 ohm, above the 7 ohm of the flip-loop budget, while VR = 3.0 and 4.0 V read 3.0 to 4.3 ohm.

## Change

Each switch device is now 1800 um wide (nf = 180, fingers of 10 um as before). At a fixed gate drive the channel resistance scales as the inverse of the width. A single device at VGS = 1.43 V and 50 mV across it reads 4.53 ohm at 1400 um and 3.52 ohm at 1800 um (ss, 0 C), so the bench figure was expected near 8.42 x 1400 / 1800 = 6.55 ohm.

The gate charge grows by the same ratio, from 6.3 to 8.1 pC a device at 2.85 V (5.7 pF for both). The bootstrap keeps its ratio of 31 to the switch gates, so C2 is now 98 cells of cap_mim_m3_1 (30 um by 30 um, 178 pF) instead of 76. The gate drivers M40 and M60 (80 um) and M41 and M61 (40 um) were scaled by the same ratio. The gate still reaches 90 % of its drive 2.0 ns after AX falls and is off 1.2 ns after AX rises (typical corner, 3.0 V), as before the change.

The p-well under the switch grows with it, so its parasitics in flip_sw were scaled by 1.29: Q1 and Q2 are m = 129, D1 has a perimeter of 1220 um and D2 an area of 9650 um2 and a perimeter of 1290 um.

## Figures

| Design | Switch, slow_cold_1v5 / fast_hot_1v5 (ohm) | Reverse switch (ohm) | Efficiency, slow_cold_1v5 / fast_hot_1v5 | Reverse efficiency | Flip efficiency, typical, VR = 3.0 V |
|---|---|---|---|---|---|
| Before, 2 x 1400 um, 138 pF | 8.423 / 8.387 | 8.439 / 8.400 | 0.6370 / 0.6371 | 0.6367 / 0.6369 | 0.6885 |
| 2 x 1800 um, 178 pF, drivers scaled | 6.482 / 6.468 | 6.492 / 6.476 | 0.6570 / 0.6570 | 0.6567 / 0.6567 | 0.6973 |

The crossing figures come from `signoff sim benches/crossings.toml flip_one --corner CROSSING`, and the typical flip efficiency from `signoff sim signoff/enkflipbridge.toml flip --corner typical` (calibrated code 32 in both runs). The gate drive at VR = 1.5 V is 1.448 V (slow_cold_1v5) and 1.431 V (fast_hot_1v5), against 1.446 and 1.428 V before, so the larger bootstrap holds it.

At VR = 3.0 V the change was also checked with these commands.

| Command | Before | After |
|---|---|---|
| `signoff sim signoff/enkflipbridge.toml block_flip_one --corner typical` | 3.564 ohm, efficiency 0.6883, 30.9 pC from VCC a flip | 2.761 ohm, efficiency 0.6972, 35.8 pC from VCC a flip |
| `signoff sim benches/crossings.toml flip_one --corner slow_hot_rc_low` | 4.269 / 4.273 ohm, efficiency 0.6805 / 0.6804 | 3.305 / 3.307 ohm, efficiency 0.6911 / 0.6911 |
| `signoff sim benches/crossings.toml flip_supply --corner slow_cold_1v5` | Cp moved 0.003, 0 and 0 mV | Cp moved 0.004, 0 and 0 mV |

The slow_hot_rc_low and flip_supply figures before the change are those of doc/crossings.md. The flip_supply run checks the switch without VDD, without VCC and on the VCC ramp, with a limit of 0.39 mV. The highest gate-source voltage there rose from 8.2 to 8.7 mV.

## Cost

The VCC charge a flip rises by 5.0 pC at the typical corner. At two flips per 100 Hz cycle that adds about 1 nA to the control current, which was 0.197 uA against its limit of 1.5 uA. The power bench was not run with this change at first; in the clean-clone sign-off run of 1e9983b, with this switch and the wider NVC, the control current read 0.205 uA at typical (0.174 and 0.254 uA at slow and fast), and the flip efficiency at the calibrated code 0.697, 0.699 and 0.694. The bootstrap takes 22 more MIM cells (about 0.02 mm2), and the switch devices take 29 % more area.
