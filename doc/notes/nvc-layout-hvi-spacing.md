# nvc layout: substrate ring too close to the NMOS

The first drawn nvc failed hvi.2a (thick-oxide spacing at least 0.7 um) in the KLayout deck at two places below the NMOS pair. The p+ ring on VSS sat 1.3 um below the diffusion, and once its tap was widened to 0.4 um for hvi.1, the thick oxide that Magic derives around the ring came closer than 0.7 um to that of the devices.

The bottom side of the ring now sits 1.5 um below the diffusion, which leaves the two thick-oxide areas apart by more than the rule. The other sides were already far enough away.
