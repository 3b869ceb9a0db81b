# OTA A margin on the extraction, fast and hot

## Failure

The crossing conditions were first run on the schematic of core_a. Run again on its extraction (`signoff sim signoff/crossing/crossing.toml loop settle memory --corner C -j 3`, without `--schematic`, on the tree of commit 983020e with the ramp and loop benches of this change), OTA A lost its margin in the stage-1 configuration when fast and hot: 52.3 degrees at ff_hot and 52.0 degrees at ff_hot_low, against 55. Every other row held at all seven conditions. On the schematic the same conditions gave 57.3 and 56.8 degrees, so the drawn core's wiring costs about 5 degrees.

## Cause

The nulling resistor (rppd, 1 um by 5 um, about 1.4 kohm) put the left-half-plane zero near 160 MHz. Fast transistors with bcs resistors lower the resistor and raise the second-stage gm, so at 85 C the zero moved up while the extracted load on the first-stage outputs moved the second pole down. The zero then cancelled too little of the second pole near the 85 MHz crossover.

## Attempts

Each is the loop bench at ff_hot on the extraction, on a copy of the tree with core_a.sch, ota.sch and layout/core_a.tcl changed together (the OTA devices of core_a and of ota at scale 1 must agree).

| Attempt | Rz (rppd length) | Cc | OTA A stage-1 margin (deg) | Crossover (MHz) |
|---|---|---|---|---|
| as drawn | 5 um | 1 pF (25.77 um square) | 52.3 | 84.8 |
| 1 | 6 um | 1 pF | 54.4 | 89.1 |
| 2 | 7 um | 1 pF | 55.5 | 94.5 |
| 3 | 9 um | 1 pF | 53.4 | 108.9 |
| 4 | 11 um | 1 pF | 46.4 | 124.1 |
| 5 | 5 um | 1.2 pF (28.23 um square) | not measured: the loop gain curve gave no crossing for the bench's measure | |
| 6 | 6 um | 1.2 pF | 62.8 | 81.8 |

A larger Rz alone lowers the zero but also lifts the gain near crossover, so the crossover follows the zero up and the margin peaks near 55.5 degrees. Attempt 6 adds 20 % to Cc, which holds the crossover while the zero sits lower.

## Fix

Rz is 1 um by 6 um (about 1.7 kohm) and Cc is 28.23 um square (about 1.2 pF) in core_a and in ota, scaled as before. With the fix, the loop bench on the extraction gave 68.9 degrees at tt, 64.8 degrees at ff_cold, 62.8 degrees at ff_hot and 62.4 degrees at ff_hot_low, and beta times unity-gain frequency stayed at 91 MHz at tt and 65 MHz at ss_hot (90 and 66 before). Settling at ss_cold improved from 0.022 % to 0.011 %. core_a still passes DRC and LVS (`signoff run signoff/core_a.toml`), with an area of 69,727 um2. The planted fault of the ota cell was rebased on the new Cc and still takes pm_b_deg to 28.8 degrees at tt.

The loop bench's clocked run, which checks each output common mode, stopped with "timestep too small" at ff_hot_low after the change, with no largest step set. A largest step of 0.2 ns made it complete, but in `.ci/run` on a clean clone of commit feaa0d6 (run T) the planted fault of the ota cell then stopped the same clocked run at 15.7 ns at tt, where the faulty OTA B rings, so the fault was not caught and CI failed. With a largest step of 0.5 ns, `signoff sim` of the loop bench completes at the four corners with the present cells (the same margins as run T), at ff_hot_low on the crossing configuration, and at the four corners with the fault applied to a copy of the tree, where ota_b_pm falls to 25.3 to 40.1 degrees. The step moves no figure, because the phase margins come from the AC runs. Run T was made before this change, and no clean-clone run with the 0.5 ns step is recorded here.
