# Shared OTA

The ota cell (OTA B at scale 0.5, OTA C at scale 0.25) and OTA A inside core_a are the same two-stage Miller amplifier. A PMOS input pair, biased for a summing-node voltage vcmi of 0.3 V, folds into NMOS cascodes. The fold sinks are split in halves gated by both first-stage outputs, so they form a common-mode diode that sets the first-stage output common mode without loading it differentially. The second stage is an NMOS common source with the same length and current density as the sinks, so its current follows theirs. A PMOS source on the CMFB node cmc loads it. Miller capacitors with nulling resistors compensate the loop.

The switched-capacitor CMFB senses the outputs on 60 fF capacitors. Two 250 fF update capacitors are charged to vcm - vbp in p1 and placed between the outputs and cmc in p2, so the output common mode is corrected once a cycle. From discharged capacitors it is within 1 mV of its final value after five cycles. vbp is the gate voltage that gives the nominal load current. A long PMOS pseudo-resistor holds cmc near vbp when the clock stops.

The sharing switches connect the OTA inputs to the summing nodes of the odd stage in p2 and of the even stage in p1 (NMOS alone near vcmi), and the outputs to the Cf bottom plates through transmission gates. Their PMOS halves have the well on the OTA output, because at 0.6 V and ss_cold only the PMOS conducts.

## Using the cells

You choose vcmi = 0.3 V on the bench. The bias cell turns ibias (10 uA) into nbias_a, nbias_b and nbias_c through a reference stack, whose voltage is both the mirror gate and the fold cascode gate. Each OTA copies that stack at 20 uA whatever its scale, and derives its PMOS bias vbp itself. The level above must join outp to fbp and outn to fbn. They are separate ports only so that the loop bench can break the loop there.

## Results

From benches/loop.sp (schematic, estimated wire loads). Crossover is that of the loop gain in the stage-1 configuration; the common-mode figure is the worst of all six loops.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| pm_a_stage1_deg | 70.7 | 83.9 | 70.4 | 71.3 |
| pm_a_stage2_deg | 84.4 | 93.2 | 82.5 | 86.5 |
| pm_b_deg | 76.5 | 88.2 | 75.7 | 77.7 |
| pm_c_deg | 69.8 | 81.4 | 69.3 | 70.3 |
| pm_cm_deg | 91.0 | 99.3 | 94.0 | 89.8 |
| ugf_beta_a_mhz | 88.1 | 101.9 | 64.8 | 126.9 |
| dc_gain_a_db | 65.4 | 64.9 | 61.6 | 68.1 |
| worst output common mode error (mV) | +7 | -16 | +12 | -8 |

The stage-1 residue settles to 2.6e-5 % at tt and 2.6e-4 % at ss_hot after 40 ns (benches/settle.sp, run once at each of those corners).

| Cell | Transistors | Supply current at tt |
|---|---|---|
| ota at scale 0.5 (OTA B) | 39 | 0.50 mA (0.60 mW) |
| ota at scale 0.25 (OTA C) | 39 | 0.27 mA (0.32 mW) |
| core_a (OTA A, trim bank, summing switches) | 73 | 0.96 mA (1.16 mW) |
| bias | 2 | 10 uA from ibias |

Every device stays at least 50 mV beyond saturation at ss_cold with the outputs at 0.4 V and 0.8 V (66 mV for the fold sinks, 90 mV for the tail). At ss_hot the fold cascodes keep only 7 mV, and the gain falls to 61.6 dB.

Not run: mismatch, the crossing corners outside CI, and a slew-rate measurement of its own (the figure above is the tail current over Cc).
