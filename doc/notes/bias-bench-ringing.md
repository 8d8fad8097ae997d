# bias testbench: ammeter current ringing after the step

After the 1 us VCC step the current through the 0 V ammeter in series with the IBAD load read 35 nA for 9 ms, while every node voltage and every device current matched the 53 nA operating point. Trapezoidal integration was ringing in the ammeter branch and only stopped at the next breakpoint. The bias and conduction testbenches now use method=gear, and the step copy reads 53.8 nA from 26 us after the edge.
