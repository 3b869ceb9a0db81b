# OTA start-up from the supply ramp

Every transistor bench starts from a supply ramp with discharged capacitors and discards the first 10 clock cycles, so each OTA's bias and CMFB must have settled by then. A stand-alone copy of the loop bench that prints the output common mode at the end of every p2 shows it. It was run while the OTA was designed, on the cells before the CMFB update gates were doubled, and is not kept.

A first version with higher gain (3 um fold sources, 0.8 um loads, 250 fF sense capacitors, a 20 uA bias copy) was still moving after 10 cycles at ss_cold: OTA A 7 mV and OTA C 15 mV from vcm. Two causes slowed it:

| Cause | Fix |
|---|---|
| vbp carries the gates of the tail and the fold sources, about 12 pF in OTA A. After the ramp couples it up towards vdda, the 20 uA copy pulls it down at about 2 V/us, and vbp settled only after about 300 ns. | bias copy at 40 uA |
| each update removed only about 35 % of the remaining common-mode error, because the sense capacitors were as large as the update capacitors | sense 120 fF, update 400 fF, and loads 0.5 um long, so that 120 fF still leaves a common-mode loop in p1 (see the CMFB note) |

With 4 um fold sources the gates on vbp grew again, to about 20 pF, and the 40 uA copy still brings vbp within 3 mV of its final value in three cycles at ss_cold.

| Corner | OTA A within 1 mV of its final common mode | OTA C within 1 mV |
|---|---|---|
| tt | cycle 8 | cycle 7 |
| ss_cold | cycle 8 | cycle 7 |

Not run: ss_hot and ff_cold, where the devices are faster or the bias current higher.
