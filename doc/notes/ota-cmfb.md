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

## Sense and update capacitors

The sense capacitors set two figures that pull in opposite directions. In the phase without update (p1) the output common mode is held only through them, and they divide against the gates of the second-stage loads on cmc, so they must be large enough to leave that loop a crossover. In the update phase each cycle removes about C_sense / (C_sense + C_update) of the remaining error, so they must be small against the update capacitors.

With 0.8 um loads (1.5 pF of gate on cmc) the 60 fF sense capacitors left the even-configuration loops without any crossover, and pm_cm_deg could not be measured. Raising them to 250 fF restored the loops but slowed the start-up (see the start-up note). The loads are now 0.5 um long (about 0.9 pF on cmc in OTA A), the sense capacitors 120 fF and the update capacitors 400 fF. In `.ci/run` on a clean clone of commit 1859191 the even-configuration loops cross over at 19 MHz to 28 MHz with at least 131 degrees, and the odd-configuration loops at 39 MHz to 62 MHz with at least 95 degrees.

## Update gates

The transmission gates that put the update capacitors on the outputs must finish the transfer within p2 at both ends of the swing. With the 400 fF update capacitors and the earlier 1 um NMOS and 3 um PMOS, the stage-1 bench at ss_cold showed OTA A's output common mode 25 mV to 37 mV below vcm while it carried full-scale residues, and the memory figure rose to 0.055 LSB. The gates and the precharge PMOS are now twice as wide (2 um and 6 um at scale 1), and the common mode in the same run stays within 1 mV of vcm.

## Common-mode error

The load width sets the output common mode at cmc = vbp. In the loop bench of the same run the error runs from -2 mV (OTA C, stage 5, ss_cold) to +16 mV (OTA A, stage 2, ss_hot), and every OTA's even-configuration figure sits about 6 mV above its odd one. Most of the spread is between ss_cold and ss_hot, because the output device (a copy of the fold sinks) and the load (a copy of the PMOS diode) drift apart with temperature. The spread is not centred yet. A load about 5 % narrower would move it down by about 7 mV.

The figures of the earlier CMFB versions above (the -37 mV, the 16 mV with 60 fF sense capacitors, the ss_cold common mode with the narrow update gates) come from stand-alone copies of the loop and stage-1 benches run while the CMFB was designed; those decks are not kept.
