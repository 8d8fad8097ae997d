# flip_cal: the interval cut by reset was taken as a measurement

After reset the synchroniser of pzp_low starts at 0, so its first settled value looked like an edge. The interval from that edge to the first real one was stored as a full interval, and the first restart flip came at half of it, far from the voltage peak.

Edges now count only once the synchroniser holds three clocks of real data, so the first real edge only opens an interval. The directed testbench checks that one edge after reset fires no restart flip; it failed on the old logic and passes now.
