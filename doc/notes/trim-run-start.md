# Trim runs: the start of conduction was not reproduced

A trim run starts shortly before a conduction end with Cp charged to the rail plus a small drop. With 5 mV of drop and the current source 10 us from its zero, VNVC never passed the active diode's threshold of about 6 mV plus its hysteresis in a PZN-high run, ON never rose and no flip started. With 30 mV the extra charge on Cp took the pass some 40 us to drain, so the flip started too late to finish inside 95 us at VR = 1.5 V.

A trim run now starts 30 us before the current zero with 10 mV of drop and lasts 100 us plus the code in clock periods. The flip starts 47 to 81 us into the run between VR = 4.0 V at the typical corner and 1.5 V at the slow corner, in both polarities.
