# CI over 30 minutes: the trim search walked from the reset code

## Failing case

The clean-clone `.ci/run` of 1e9983b took 31.3 minutes on 8 cores, with nothing else running, against the plan's 30 minutes. The whole-IP sign-off stage took 1644 s of it. The last job to start, the power bench at fast with VR = 4.0 V, started at 662 s and ran for 979 s.

## Cause

The power and flip benches each start with a trim search of one-flip whole-IP runs, which walks one code at a time from the reset code 24 until the sign turns. All twelve searches in that run (power at every corner and at VR = 1.5, 3.0 and 4.0 V, and flip at every corner) turned at 32. That took nine runs a search, about 50 s each with eight jobs sharing the machine: about half of all the CPU time of the stage.

## Fix

The search starts at code 28 (enkflip/trim.py, SEARCH_START), below the LC half period pi sqrt(1 mH x 100 nF) = 31.4 us, and walks by the same rule. That takes five runs instead of nine. `signoff sim signoff/enkflipbridge.toml flip --corner typical` still turned at 32 with an efficiency of 0.6973. The clean-clone run of f180043 took 22.2 minutes, with the sign-off stage at 1118 s and the same figures in every row. The rows set from reset, calibration and restart_cycles, still start at 24.
