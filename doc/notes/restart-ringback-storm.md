# flip_cal: a ringback of PZP after the flip window set off a storm of restart flips

## Failing case

A whole-IP run from reset at the fast corner, with Cp = 150 nF (a flip half period of 38.5 us, far above the reset code) and Voc = 0.7 V, never conducted. The deck of the restart_weak bench (signoff/enkflipbridge.toml) was rerun with PZP, PZN and PZP_LOW saved and with flip_cal as it stood before this fix. The second restart flip, at code 25, left Cp at +0.852 V, just short of the trip. PZP crossed the trip as both devices opened and fell back under it 5 us later, after the flip window had closed. That edge opened a level which the transducer's own next edge closed, so the chain fired early, near a voltage zero, and the swing collapsed. With no pzp_low edge after that, the stale lengths stayed: 123 flips in 60 ms, the closest 0.012 of a vibration period apart, and a swing of 0.25 V at the end.

## Cause

Cp's own voltage does not ring back. Once both devices are open, the clamps carry the residual current, and its return path moves the transducer's common mode. In the same run at Voc = 0.8 V, PZP moved by 0.6 to 1.4 V at each switch-off and settled within 2 to 5 us, the most after the early flips. A flip that leaves Cp just under the trip therefore makes two edges, the second after the window, which the logic took for the transducer's.

The behavioural plant had no such displacement, so the model restarted the same transducer cleanly.

## Fix

flip_cal (rtl/flip_cal.sv) now guards the restart:

- Every pzp_low edge up to the end of the lockout belongs to the flip, and only the first closes a level.
- While a chain runs, a level shorter than a quarter of the other is refused.
- A restart flip that made no pzp_low edge in its lockout clears both lengths and the chain, and the timeout counts from the end of that lockout. A flip fired with no prediction starts no chain.
- A level from one flip to the next stands for both levels. From reset the transducer's two levels differ, and the chain had mixed one of them with a flip-to-flip level, so at Voc = 0.7 V its flips came 4.78 ms apart in place of 5 ms and the swing decayed.

The plant (model/enk_plant.sv) lifts PZP by the clamp current through pzp_kick_ohm = 150 ohm, from the peaks of that run against the model's clamp currents for the same flips (135 to 174 ohm over flips 2 to 5). With it, the model with the old logic storms at Voc = 0.7 V and below, and with the new logic it conducts after 4.51 cycles at 0.7 V.

The logic bench gained two checks: restart_ringback_late forces a pzp_low edge 5 us after a chained flip's window and releases it 1000 clocks later, and restart_no_progress holds pzp_low through four restart flips. On the old logic the bench counts 27 failures, 2 of them restart_ringback_late and 11 restart_no_progress, and on the new logic none. The forced levels of the restart_shortened check went from 1000 to 1350 clocks, because a 1000-clock level in a chain of 5000-clock levels is now refused. With the fix, `signoff sim signoff/enkflipbridge.toml restart_weak --corner fast` conducts after 4.46 cycles, with the closest flips 0.500 of a period apart.
