# OTA fold-node bias: resistor reference

The fold nodes of the first stage sit between the NMOS sinks and the NMOS cascodes, and the first-stage output xp sets the headroom of both, because xp is the gate of the sinks. At ss_hot xp is about 0.48 V, and the sinks and cascodes then need about 0.36 V between them before any margin.

The bias cell first made nbias from a diode stacked on a long NMOS in triode, with the diode denser than the cascodes. The fold node is nbias less the cascode gate-source voltage, so it followed the triode device's drain voltage and the difference between the two gate-source voltages. Both rise with temperature, and the fold node moved from 0.23 V at ss_cold to 0.33 V at ss_hot. The sinks kept 66 mV beyond saturation at ss_cold, but the cascodes kept only 7 mV at ss_hot, and OTA A's DC gain fell to 61.6 dB there.

The reference is now a diode at the cascodes' length and current density on a 25 kohm rppd resistor. The 10 uA bias current across the resistor holds the fold nodes near 0.25 V at every corner (the resistor drifts by 170 ppm/K, and by plus or minus 10 % between the wcs and bcs corners). Each OTA copies the diode and the resistor at four times their width to make its own 40 uA, so the copy tracks the reference and needs one transistor instead of two. The copy runs at 40 uA rather than 20 uA because its PMOS diode must pull vbp down against the gates of the 4 um long fold sources after the supply ramp (see the start-up note).

| Corner | Fold sinks beyond saturation (mV) | Cascodes beyond saturation (mV) |
|---|---|---|
| tt | 55 | 53 |
| ss_cold | 113 | 112 |
| ss_hot | 56 | 32 |
| ff_cold | 57 | 80 |

The figures come from an operating point of OTA A at scale 1 with the outputs held at vcm, not from a CI bench.
