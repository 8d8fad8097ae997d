# flip_sw wells: junction capacitance counted twice

Before the switch was drawn, flip_sw_wells modelled the drains over the deep n-well as 261 kit npn_05v5 cells on each of LX and PZN. Each such cell carries the collector and substrate junctions of a well of its own (cjc 16 fF, cjs 31 fF), so the two instances put about 8 pF between S and VR and 16 pF between VR and VSS, for a deep n-well of 103 x 80 um. Magic's extraction of the drawn cell writes the floors of these junctions itself, at 0.12 fF/um2: 0.95 pF from the p-well to the deep n-well and 0.99 pF from the deep n-well to the substrate.

The subcircuit now holds model cards that copy the kit's dc and temperature parameters and corner terms, with the junction capacitances of the npns and of the well floors at zero. The well sidewalls, which Magic leaves out, keep the kit's capacitance (0.13 pF on S, 0.3 pF on VR). Note that a bench of the schematic of flip_sw now sees no floor capacitance at all, so only a bench of its extraction carries the wells whole.
