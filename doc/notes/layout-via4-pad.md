# Layout procedures: fifth-metal pad of a lone via4

The `via` procedure of layout/draw.tcl first drew a lone via4 with a fifth-metal pad of 1.30 um. Magic's full rules reported met5.3 (enclosure of via4), met5.1 (width at least 1.6 um) and met5.4 (area at least 4 um2) on a test cell that placed one of each via.

The pad is now 2.0 um square, which meets all three rules. An array drawn by `vias via4` was already clean, because the kit's own procedure grows the fifth metal around the whole array.
