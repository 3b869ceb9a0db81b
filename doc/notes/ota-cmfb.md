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

With 60 fF sense capacitors the worst error was 16 mV (OTA C at ss_cold), and from discharged capacitors the CMFB came within 1 mV of its final value in five cycles.

## Sense capacitors against the load gates

In the phase without update (p1) the output common mode is held only through the sense capacitors, which divide against the gates of the second-stage loads on cmc. When the loads grew to 0.8 um by 150 um for gain, that divider fell from about 0.3 to 0.07, and the common-mode loop of every OTA in the even configuration had no unity-gain crossover at all, so pm_cm_deg could not be measured. The sense capacitors are now 250 fF, as large as the update capacitors. The even-configuration loops cross over near 20 MHz with at least 124 degrees, and the odd-configuration loops near 25 MHz with at least 102 degrees. The larger sense capacitors load each output differentially, which costs OTA A about 3 degrees of phase margin.

The load width is centred for the output common mode across corners. The error now runs from -15 mV (OTA C, stage 6, ss_cold) to +13 mV (OTA C, stage 5, ss_hot). It spreads by about 28 mV between ss_cold and ss_hot because the output device, a copy of the fold sinks, and the load, a copy of the PMOS diode, drift apart with temperature.
