# flip_sw layout: anode of the LX clamp to VSS

The LX clamp to VSS was first drawn as one n+ square of 42.4 um in the generator's p+ ring. In the extraction with resistance, its anode reached the VSS pin through 406 ohm of p-well sheet between the middle of the square and the ring, so the clamp could not hold LX near a diode drop at 60 mA. The same network stalled flip_one: at a gate width of 33 us the switch opens on a reversed current and LX falls to -0.66 V into the clamp, and that transient had not finished after 25 minutes, against 61 s with VSS joined into one node.

The clamp is now ten n+ strips of 4 x 45 um (1800 um2 in all), placed by the generator with shared p+ strips between them, each p+ strip on a first-metal line to a VSS comb. The extracted anode path is 9.9 ohm, and the drawn perimeter is 980 um, against 170 um for the square.

The bench still stalls on VSS. Its extracted network is small (337 resistors on 73 nodes, no capacitance on the inner nodes) but spans 1 ohm to 1e10 ohm, and with it the first transient of flip_one had not reached 27 us after 7.5 minutes, against 66 s for the whole 48 us with VSS joined. The project's remedy for a diode that resistance extraction does not serve is a leaf of its own extracted at "c", which would take the clamp out of xschem/flip_sw.sch.
