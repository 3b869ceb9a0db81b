# Shared OTA

The ota cell (OTA B at scale 0.5, OTA C at scale 0.25) and OTA A inside core_a are the same two-stage Miller amplifier. A PMOS input pair, biased for a summing-node voltage vcmi of 0.3 V, folds into NMOS cascodes. The fold sinks are split in halves gated by both first-stage outputs, so they form a common-mode diode that sets the first-stage output common mode without loading it differentially. The second stage is an NMOS common source with the same length and current density as the sinks, so its current follows theirs. A PMOS source on the CMFB node cmc loads it. Miller capacitors with nulling resistors compensate the loop.

The switched-capacitor CMFB senses the outputs on 120 fF capacitors. Two 400 fF update capacitors are charged to vcm - vbp in p1 and placed between the outputs and cmc in p2, so the output common mode is corrected once a cycle. vbp is the gate voltage that gives the nominal load current. A long PMOS pseudo-resistor holds cmc near vbp when the clock stops.

The sharing switches connect the OTA inputs to the summing nodes of the odd stage in p2 and of the even stage in p1 (NMOS alone near vcmi), and the OTA outputs to the odd stage's Cf bottom plates in p2 through transmission gates. Their PMOS halves have the well on the OTA output, because at 0.6 V and ss_cold only the PMOS conducts. The even stage's Cf needs no switch: it samples the OTA output in its sampling phase and feeds it back in its amplifying phase, so it is wired to the output.

## Using the cells

You choose vcmi = 0.3 V on the bench. The bias cell turns ibias (10 uA) into nbias_a, nbias_b and nbias_c through a diode on a 25 kohm resistor, whose voltage is both the mirror gate and the fold cascode gate. Each OTA copies that reference at 40 uA whatever its scale, and derives its PMOS bias vbp itself. The level above must join outp to fbp and outn to fbn, and wire the even stage's Cf bottom plates to outp and outn. The outputs and fbp, fbn are separate ports only so that the loop bench can break the loop there.

| Cell | Ports |
|---|---|
| ota | sum1p sum1n cf1p cf1n sum2p sum2n outp outn fbp fbn p1 p1b p2 p2b vcm nbias vdda vss, parameter scale |
| core_a | cs1p cs1n cf1p cf1n sum2p sum2n outp outn fbp fbn p1 p1b p1e p1eb p2 p2b trim0 trim1 trim2 trim3 vcmi vcm nbias vdda vss |
| bias | ibias nbias_a nbias_b nbias_c vdda vss |

## Results

From benches/loop.sp (schematic, estimated wire loads), in `.ci/run` on a clean clone of commit 1859191, which gave the same figures as the runs made while the OTA was designed. The crossover is that of OTA A's loop gain in the stage-1 configuration, and the DC gain is OTA A's at 100 Hz in either configuration. The common-mode figures are the worst of all six loops.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| pm_a_stage1_deg | 67.6 | 80.0 | 69.2 | 65.1 |
| pm_a_stage2_deg | 88.3 | 101.0 | 87.0 | 89.6 |
| pm_b_deg | 75.3 | 88.0 | 75.4 | 75.1 |
| pm_c_deg | 67.6 | 78.5 | 68.1 | 66.2 |
| pm_cm_deg | 96.4 | 98.4 | 97.9 | 95.9 |
| ugf_beta_a_mhz | 98.0 | 118.3 | 71.3 | 141.7 |
| dc_gain_a_db, stage 1 and stage 2 | 70.6 | 71.5 | 67.4 | 73.5 |
| output common-mode error (mV) | +5 to +12 | -2 to +7 | +9 to +16 | 0 to +9 |

The common-mode error spans -2 mV to +16 mV against the bench's 20 mV limit and is not centred. A load about 5 % narrower would centre it, which was not run.

From benches/settle.sp and benches/memory.sp in the same clean-clone run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| error_pct after 40 ns | 2.6e-5 | 3.2e-4 | 7.1e-4 | below 1e-6 |
| memory_shift_lsb | 0.017 | 0.024 | 0.025 | 0.008 |

| Cell | Transistors | Supply current at tt | Power at 1.2 V |
|---|---|---|---|
| ota at scale 0.5 (OTA B) | 34 | 0.57 mA | 0.69 mW |
| ota at scale 0.25 (OTA C) | 34 | 0.32 mA | 0.38 mW |
| core_a (OTA A, trim bank, summing switches) | 68 | 1.08 mA | 1.29 mW |
| bias | 1 | 10 uA from ibias | |

Every device stays at least 95 mV beyond saturation at ss_cold with the outputs at 0.4 V and 0.8 V (the tail is the closest). The supply currents come from an operating point of each OTA with its outputs held at vcm, and include its 40 uA bias copy.

Not run: mismatch, the crossing corners outside CI, and a slew-rate measurement of its own (the tail current over Cc gives about 200 V/us).

The tables above are from the clean-clone run of commit 1859191, on the schematic with its estimated wire loads and the loop bench's earlier capacitive loads. The OTA has since had its CMFB update gates widened (see the settling note), the loop bench carries the real comparators, and core_a is simulated extracted. The README gives the margins, settling and memory of those cells in the clean-clone run of commit a33c41e, where OTA A's stage-1 margin is 57.5 degrees at ff_cold.
