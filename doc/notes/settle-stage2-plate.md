# Stage-1 settling at stage 2's sampling plate

Stage 2 samples the OTA A output onto its Cs bottom plates (csbp, csbn in stage_even) through transmission gates of a 6 um NMOS and a 12 um PMOS with their wells on the rails. The charge it holds when p2e falls is set by the plate voltage, so the settling bench reads the difference of the two plates. It also prints the OTA output error for comparison.

## Worst level of the sampling gate

A stand-alone DC sweep of one gate (1 mV across it, gates at the rails) gives these peaks of its resistance. The deck is not kept.

| Corner | Peak (kohm) | Plate level at the peak (V) |
|---|---|---|
| tt | 0.69 | 0.635 |
| ss_cold | 11.0 | 0.555 |
| ss_hot | 1.99 | 0.56 |
| ff_cold | 0.33 | 0.71 |

At ss_cold the resistance is 10.8 kohm at 0.55 V, 5.5 kohm at 0.6 V, 2.3 kohm at 0.645 V and 0.53 kohm at 0.8 V. A residue of +90 mV puts the negative plate at 0.555 V, and one of -90 mV puts the positive plate there. The bench keeps these residues at every corner, because the gates of the other corners are at least five times less resistive at their own peaks.

## Bench

One transient carries both signs. Cycles 1 to 10 alternate between the ends of the range. Cycle 10 samples the bottom of the range, so stage 2 leaves -0.36 V on the OTA before cycle 11, whose +45 mV sample gives the +90 mV residue. Cycle 13 samples the top of the range and cycle 14 samples -45 mV, for the -90 mV residue after +0.36 V. The clock's high phases of cycles 12 and 15 are removed, so the p2 of cycles 11 and 14 lasts 146 ns and gives the final value. Stage 2 starts each plate from its DAC level at the far reference (0.4 V or 0.8 V). The deck prints error_plus_pct and error_minus_pct, and error_pct is the larger. The transient is 1.62 us long instead of 1.35 us.

## Failure at ss_cold

From `signoff sim signoff/numpipetrim.toml settle --corner CORNER -j 1 --out build/signoff/h3.settle.CORNER` on the cells of commit 4c60dbd. Only comments of the deck changed after these runs.

| Figure (%) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| error_plus_pct | 0.000045 | 0.415 | 0.0018 | 0.000022 |
| error_minus_pct | 0.000056 | 0.414 | 0.0018 | 0.000022 |
| output_error_plus_pct | 0 | 0.041 | 0.0011 | 0 |
| output_error_minus_pct | 0.000011 | 0.040 | 0.0011 | 0 |

The low plate settled at 0.555 V to 0.566 V at every corner. At ss_cold the row fails by four times, while the OTA output itself is at 0.041 %.

The cause is the output common mode of OTA A, not the differential loop. Waveforms of a copy of the deck at ss_cold show the common mode 8 mV low 15 ns into p2 and returning to vcm with a time constant of about 12 ns. The gate on the plate at 0.555 V follows that slow move about 0.5 mV late at 40 ns, while the one at 0.645 V follows within 0.08 mV. The unequal gates turn the common-mode tail into a differential error at the plates.

The tail comes from OTA A's CMFB update gates (M_cm_on and M_cm_op, 2 um NMOS and 6 um PMOS). They too pass the outputs near 0.555 V, so the bottom plate of the 400 fF update capacitor on the low side was still 2.3 mV behind its output at 40 ns. Widening the update gates alone removes the error (next table), so the top-plate switch M_cm_ctl is not the cause.

## Fix

These stand-alone copies of the settling deck changed only the widths named, on the same cells, at ss_cold.

| Change | error_pct at ss_cold (%) |
|---|---|
| none | 0.415 plus, 0.414 minus (the run above) |
| stage-2 sampling gates twice as wide (12 um in 2 fingers, 24 um in 4) | 0.18 (plus sign only, from a copy that stops at 1.31 us and gives 0.44 on the unchanged cells) |
| core_a update gates three times as wide (6 um NMOS, 18 um PMOS in 2 fingers) | 0.0141 plus, 0.0115 minus (full deck) |

With the same widening in core_a and in ota (at scale 1), a copy of the loop deck gave these margins at ss_cold and ff_cold: pm_a_stage1_deg 78.6 and 62.7, pm_a_stage2_deg 100.5 and 89.0, pm_b_deg 85.3 and 73.1, pm_c_deg 76.1 and 63.9, pm_cm_deg 100.7 and 96.5. It kept every output common mode within 9 mV of vcm. The change must go into core_a.sch and ota.sch together to keep the two OTA copies equal. Memory, the other corners of settle and the ramp have not been run with it.

Note that a single PMOS finger of 24 um conducts far less than two of 12 um (the finger-width note). A first try of the wider sampling gate with one finger made the error 3.5 %.

The widening is made in core_a and in ota (M_cm_on 6 um, M_cm_op 18 um in two fingers, at scale 1), and the clock bench carries the larger p2 and p2b loads. `signoff sim signoff/numpipetrim.toml settle memory loop clkgen --corner tt,ss_cold,ss_hot,ff_cold` on the schematic with the change (core_a without its estimated wire loads) met every row (settling in %, memory in LSB, margins in degrees, gaps in ns):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| residue_settling | 5.6e-05 | 0.014 | 0.0018 | 2.2e-05 |
| memory_stage1 | 0.0165 | 0.0195 | 0.0247 | 0.0080 |
| ota_a_pm_stage1 | 65.0 | 78.9 | 66.2 | 62.9 |
| ota_a_pm_stage2 | 88.1 | 100.8 | 86.9 | 89.4 |
| ota_b_pm | 72.8 | 85.3 | 72.5 | 73.1 |
| ota_c_pm | 64.3 | 76.1 | 64.0 | 63.9 |
| cmfb_pm | 97.5 | 100.7 | 99.2 | 96.5 |
| nonoverlap_min | 1.868 | 2.397 | 2.239 | 1.652 |
| nonoverlap_max | 1.882 | 2.416 | 2.260 | 1.663 |
