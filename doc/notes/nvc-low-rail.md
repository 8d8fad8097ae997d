# nvc: drop at the 1.5 V rail

## Cause

The gates of the cross-coupled NVC swing only between VSS and VNVC, so at VR = 1.5 V the conducting devices see about 1.5 V of gate drive. An operating point of the NVC alone at slow_cold_1v5, 126 uA, gives the conducting PMOS a threshold of 1.05 V and the NMOS one of 0.91 V, which leaves about 0.46 V and 0.60 V of overdrive. With M1 and M2 at W = 40 um (nf = 4) and M3 and M4 at W = 100 um (nf = 10), all at L = 0.5 um, the drop at 126 uA was 43.9 mV at slow_cold_1v5 and 39.6 mV at fast_hot_1v5, against a limit of 30 mV. The PMOS gave 27.9 and 23.4 mV of it and the NMOS 16.0 and 16.3 mV. At VR = 3.0 and 4.0 V the same devices gave 14 to 20 mV.

## Fix

The devices stay in the linear region at this current, so their drop scales as 1/W. The PMOS, which carried the larger share, was doubled to W = 200 um (nf = 20) and the NMOS was widened by half to W = 60 um (nf = 6). The finger width stays at 10 um and L stays at 0.5 um. The first attempt met the row, so no further attempt was made.

| Attempt | Change | slow_cold_1v5 | fast_hot_1v5 | typical, VR = 3.0 V |
|---|---|---|---|---|
| 0 | none (NMOS 40 um, PMOS 100 um) | 43.9 mV | 39.6 mV | 17.3 mV |
| 1 | NMOS 60 um / nf 6, PMOS 200 um / nf 20 | 25.2 mV | 22.8 mV | 9.9 mV |

The 1.5 V figures are from `signoff sim benches/crossings.toml nvc_drop --corner CORNER -j 1` and the 3.0 V figures from `signoff sim signoff/enkflipbridge.toml block_nvc_drop --corner typical -j 1`. With attempt 1 the other crossings of benches/crossings.toml read 11.7 mV at slow_hot_rc_low, 8.8 mV at fast_cold_rc_high and 8.2 mV at typical_4v0 (before: 20.4, 15.3 and 14.3 mV).

## Cost

The added gate area is about 60 um2 on each of PZP and PZN, a few tenths of a picofarad beside the transducer's Cp of 100 nF. An operating point of the NVC alone at the fast corner, 70 C and 4.0 V, with PZP and VNVC at 4.0 V and PZN at VSS, gives an off-state leakage of 1.56 nA through the NMOS and 47 pA through the PMOS (before: 1.04 nA and 26 pA), against a peak transducer current of 63 uA at Voc = 1.0 V.

Cold start with attempt 1, `signoff sim signoff/enkflipbridge.toml coldstart --corner slow -j 1`: the rail passed 1.5 V at 43.5 ms with the bias started at 21.5 ms, against the 60 ms limit (before: 43.6 ms). The power bench was not run with this change at first. The clean-clone sign-off run of 1e9983b, the first with these sizes and the wider flip switch, gave a net power of 6.37, 6.39 and 6.28 x Pavs at typical, slow and fast (6.21, 6.24 and 6.11 before both changes, in the run of fc13fc0), a reverse charge of at most 4.6e-4% (slow), and the model's nvc_drop_v read 9.8, 9.5 and 10.5 mV at VR = 3.0 V.
