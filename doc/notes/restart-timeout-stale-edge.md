# flip_cal: a timeout flip closed a level opened 12000 clocks before

When no edge comes for the timeout, a restart flip fires and the count since the last edge starts again. The edge that this flip made on pzp_low then closed the interval opened by the last real edge, long before, and the logic stored a level about 13 clocks long, from which its next restart came at once.

A timeout flip now also clears the record that an edge was seen, so its own edge only opens a fresh level. The logic bench's restart_timeout and restart_chain checks failed on the old logic and pass now.
