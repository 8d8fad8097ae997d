# flip_sw layout: tap meshes in the resistance extraction

The first drawing of flip_sw had continuous 5 V p+ tap strips on S between the switch rows and a continuous p+ guard ring on VSS around the LX clamp to VR. Extracted with resistance, the cell came out with 47,946 resistors, 33,000 of them on S and 7,800 on VSS, because each continuous tap under a row of bodies, and each column of taps lined up across the rows, is reduced to a dense mesh of tap, p-well and local-interconnect resistors. flip_one on that netlist had not finished the first of its 13 transients after 15 minutes, against 49 s for the same netlist with S and VSS each joined into one node. ngspice spent the time in factoring the matrix.

The body taps are now 2 um p+ islands 18 um apart on a first-metal line, staggered by 9 um from one row of islands to the next. They still keep every n+ diffusion within 15 um of a tap (LU.2). The clamp to VR is guarded by an n-well ring on VR instead of a p+ ring. S then has 2,841 resistors and VSS 125 (337 with the clamp drawn as strips, doc/notes/flip-sw-clamp-anode.md), and the configuration selects ngspice's KLU solver, which factors what remains about four times faster than the default one. The first 6 us of a flip take 10 s, against 113 s for islands in columns with the p+ ring and the default solver.
