# OTA CMFB: switched top plates and accuracy

The first CMFB kept the top plates of its update capacitors on cmc and switched only their bottom plates between vcm and the outputs. The charge on cmc then never changes, so the circuit only coupled the outputs to cmc through capacitors. In the clocked run the output common mode sat near 0.42 V to 0.5 V. The update capacitors now share one top-plate node, which goes to vbp in p1 and to cmc in p2.

In the static AC bench cmc had no DC path and settled at 0.93 V, with the load off. The long PMOS pseudo-resistor to vbp fixes that, and also holds cmc when the clock stops. It is several Mohm against 0.2 Mohm of the update capacitors, so it costs little accuracy.

A switched-capacitor CMFB of this kind leaves an error equal to the gate offset that the load needs, about the current mismatch divided by the load's gm. Four causes made it reach -37 mV at ss_cold:

| Cause | Fix |
|---|---|
| the tail and fold sources (0.5 um and 1 um) drift against the 0.3 um bias diode over temperature | second-stage width centred so that the spread falls around zero |
| the bias copy at scale 0.25 used 0.55 um wide devices | the bias copy is the same at every scale (20 uA) |
| the top-plate switch was off at vbp = 0.47 V (ss_cold) in OTA C | 0.5 um long NMOS switches, whose low threshold still conducts |
| charge injection of that switch into cmc | the switch is scaled with the OTA |

The worst error is now 16 mV (OTA C at ss_cold). From discharged capacitors the CMFB comes within 1 mV of its final value in five cycles.
