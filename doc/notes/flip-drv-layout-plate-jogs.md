# flip_drv layout: capacitor terminals shorted through their jogs

flip_drv is wired by second-metal stubs from every terminal to one third-metal track a net. The capacitors and resistors above the channel move their terminal sideways on fourth or first metal until the stub finds an x that no other stub takes. In the first drawing that search looked only at x, and the device row below leaves a stub every 0.8 um across 350 um, so the jogs ran for tens of microns. The jog from the bootstrap capacitor's first top plate crossed that column's bottom-plate strip, and the jogs of the small capacitors crossed their neighbours' plates, so S, BOOT and VSS came out as one net.

A stub now only avoids the stubs whose vertical spans it overlaps, and the nets that also reach the rows above take the upper tracks of the channel. Their stubs then end above nearly every stub from the device row, the jogs stay within a micron or two, and the BOOT jog of the bootstrap capacitor runs to the left, away from the strip.
