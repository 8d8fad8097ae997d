# Drawn LX clamp: its sidewall stalls the switch-off

The schematic's LX clamp to VSS (D3, diode_pw2nd_05v5) leaves out its perimeter, because whole-IP runs stopped with "Timestep too small" at exactly the forward bias where the sidewall charge of the kit's model changes form (doc/notes/cold-start-floating-switch.md). The drawn clamp is ten n+ strips with 980 um of perimeter, and Magic's extraction, merged or not, keeps it.

With the drawn flip_sw in every whole-IP bench, all three solver settings of a one-flip trim run failed at the switch-off at the slow corner (VR = 1.5, 3.0 and 4.0 V) and at the fast corner with VR = 1.5 V, while the fast corner at 3.0 and 4.0 V ran (`signoff sim signoff/enkflipbridge.toml power`, flip_sw merged). The one-flip bench of the flip configuration, on flip_sw extracted finger by finger with capacitance, scanned every width at typical and then stopped at the first switch-off of its polarity runs. With gmin = 1e-11 it stopped there too. With reltol = 2e-3 it finished at typical (efficiency 0.7135 at width 32, the scan's own figures to 1e-5) but stopped at the slow and fast corners, so the deck keeps its settings. With resistance extracted the same bench did not finish a transient in 30 minutes.

Until the clamp's junction no longer carries a bare kit diode, the whole-IP benches keep flip_sw's schematic and the flip configuration's row has no figure at the slow and fast corners. Either the clamp becomes a leaf of its own, extracted with capacitance only and simulated as the schematic's diode, or it becomes a gate-grounded NMOS whose drain junction the transistor model carries.
