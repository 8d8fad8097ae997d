# flip_cal: a chained restart stalled when a new level shortened the half period

While conduction has stopped, each restart flip after the first comes half a vibration period after the one before. The logic fired it when the count since the last flip was equal to the half period. A new level length that arrived between two chained flips could make the half period shorter than a count that had already gone by, and then no later count was equal to it: the chain stopped until the timeout.

The chained flip now fires when the count since the last flip is at or past the half period. The logic bench's restart_shortened check, which lowers Voc so that the levels shorten while the chain runs, failed on the old logic and passes now.
