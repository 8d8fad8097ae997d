# flip_cal: Cp's ring-back inside a long flip closed a level

At the long codes the flip's LC current rings back after its half period, and the transducer voltage can cross pzp_low's trip more than once inside one flip. The second crossing counted as an edge made by the flip and closed the interval that the first had opened, so the logic stored a level a few clocks long and placed its next restart wrongly.

Only the first edge after a flip starts may now close a level; the flag that says so is cleared when the next flip starts. The logic bench's restart_ringback check, which runs the model at a long code, failed on the old logic and passes now.
