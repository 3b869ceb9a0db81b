# Memory of the shared OTA

Between its two stages the OTA keeps the charge on its own input node, that is the input-pair gates and the sharing-switch junctions. At the end of the even stage's phase that node holds the even residue divided by the OTA gain. When the odd stage's summing node is switched on in the next phase, the charge joins it and moves the odd residue by about C_in / C_f times that voltage. With the sign of the previous residue, the figure is therefore proportional to C_in / (A C_f).

benches/memory.sp holds the stage-1 input at +50 mV after samples at -390 mV and +390 mV in turn, so OTA A serves stage 2 with a residue of -0.36 V or +0.36 V just before each +50 mV sample is amplified. A copy of the bench also printed the OTA A input difference at the end of that phase.

| Cells | Output common mode at end of p1 (V) | Input difference at end of p1 (uV) | Stage-1 residue difference (mV) | memory_shift_lsb |
|---|---|---|---|---|
| CMFB with fixed top plates | 0.44 | -1116 and +1091 | 0.99 | 0.159 |
| present design | 0.61 | -107 and +107 | 0.105 | 0.017 |

In both rows the residue moves by 0.45 to 0.5 of the input difference, as C_in / C_f predicts for about 450 fF on each input. The large figure came from the earlier CMFB, whose update capacitors kept their top plates on cmc. It held the output common mode near 0.44 V. The stage-2 residue then reached 0.75 V instead of 0.36 V, its low output left the second stage in triode, and OTA A's gain fell to about 57 dB. The switched-top-plate CMFB (see the CMFB note) holds the common mode within 16 mV of vcm, and the higher DC gain of the present OTA lowers the figure further.

A second path showed at ss_cold while the OTA was being redesigned for gain. With 400 fF update capacitors behind the earlier CMFB gates, the update did not finish in p2 at one end of a full-scale swing, the output common mode fell 25 mV to 37 mV below vcm during large residues, and the figure reached 0.055 LSB at ss_cold. Doubling the gates (see the CMFB note) removed both.

| Corner | before (earlier OTA, even-stage Cf wired to the output) | present design |
|---|---|---|
| tt | 0.025 | 0.017 |
| ss_cold | 0.044 | 0.037 |
| ss_hot | 0.039 | 0.024 |
| ff_cold | 0.014 | 0.010 |

The specification's budget is 0.1 LSB. If the figure must fall further, the OTA gain or a smaller input pair (C_in) are the levers, since there is no reset phase between the stages.

The present-design column of the corner table is the memory bench in `.ci/run` on a clean clone of commit a33c41e (0.0167, 0.0367, 0.0237 and 0.0098 LSB), on the extracted core_a with the widened CMFB update gates. The extraction's coupling and wiring raise the ss_cold figure from 0.019 LSB on the schematic (the settling note's run) to 0.037 LSB. An earlier layout gave 0.118 LSB at tt until the input sharing switches got a row of their own (see the core_a layout note). The earlier column, the first table and the input differences come from copies of the memory bench with an added probe, run outside CI while the OTA was designed; the first table's row for the earlier cells reran that design's stored deck with the earlier level above. Those decks are not kept.
