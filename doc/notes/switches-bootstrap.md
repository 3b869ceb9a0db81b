# Bootstrapped input switch

Each input side has one bootstrap cell. A 0.8 pF MIM capacitor is charged to vdda while p1 is low and is then placed between the input and the gate of two 10 um NMOS switches, one to the stage-1 Cs plates (outs) and one to the Cf plates (outf). The gate and top-plate nodes carry about 90 fF of parasitic capacitance, so Vgs stays near 90 % of vdda over the whole input range. The gate is discharged through a cascode device biased at vdda, so the p1b device never sees the boosted gate. Its PMOS devices have their wells on the capacitor's top plate, which is the highest node in both phases.

## Results

These checks were run in stand-alone ngspice decks, which are not part of the project's benches and do not run in CI, with the schematic netlists of bootstrap and clkgen, the clock at 48 % duty through 50 ohm, the input source through 50 ohm, and 1 pF on each output. The top plates of the sampling capacitors go to 0.3 V through an NMOS switch on p1e. In p2, bench switches drive the plates to the level opposite to the next input, so every sample is a full-scale step of 0.4 V on each side.

| Corner | Ron at 0.4 V (ohm) | Ron at 0.8 V (ohm) | Vgs at 0.8 V | Tracking error (uV) | Power (uW) |
|---|---|---|---|---|---|
| tt | 81 | 91 | 1.08 | 0.2 | 3.4 |
| ss_cold | 107 | 126 | 0.98 | 0.2 | 9.0 |
| ss_hot | 116 | 133 | 0.98 | 0.2 | 3.3 |
| ff_cold | 63 | 69 | 1.18 | 0.1 | 3.8 |

The tracking error is read 2 ns before the fall of p1e. Ron is taken from the drop across the switch with a 4 kohm load at the end of p1. The power is from vdda alone; the p1 and p1b gate charge is counted in clkgen. From a supply ramp with every capacitor discharged, the second p1 phase already tracks within 0.2 uV.

## Gate-oxide stress

The largest voltage across a gate oxide in steady state is vdda. The boosted gate sits up to 1.98 V above vss at ff_cold (1.89 V at tt), which is the gate-to-bulk voltage of the two switches and of the bottom-plate device while they conduct. Their channels are then inverted at the input voltage, so the oxide sees only Vgs. With the channel off, no gate is more than 1.32 V from its bulk. Edges add up to 0.12 V for a fraction of a nanosecond (1.44 V gate to source on the p1 device at ff_cold, while the bottom plate undershoots vss).
