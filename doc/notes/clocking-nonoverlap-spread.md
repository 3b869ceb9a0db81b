# Non-overlap spread across corners

The gap between p1 and p2 must stay between 1.5 ns and 2.5 ns at every corner, a ratio of only 1.67 between the slowest and the fastest case. Gate delays alone move by more than that between ss at 1.08 V and -40 C and ff at 1.32 V and -40 C, so the gap in clkgen is set mostly by an RC delay whose corners are narrow, and as few gates as possible sit between the RC node and the phase.

## Cause

Two effects add up. Gate delays change by a factor of about 2.2 between ss_cold and ff_cold. The MIM capacitor follows the cap corner and the rppd resistor follows the res corner, and both are wcs at the slow corners and bcs at the fast one, so an rppd and MIM time constant alone moves by 1.21/0.81 = 1.49.

## Fix

- The gap is one RC delay and one receiver. Node go2 is charged from p1_a, the predriver node of p1, and its receiver drives p2_a, the predriver node of p2. The predriver delay of the phase that ends then starts both the fall of that phase and the RC delay, which leaves the RC, the receiver and the difference between the two drivers.
- The receiver is a plain inverter. Its switching point stays near half supply at every corner, while that of a two-NMOS stack lies well above it at ss_cold and stretched the gap there by 0.6 ns more than at ff_cold.
- The delay capacitor is an NMOS and a PMOS gate in parallel (5 um by 2 um each), about 230 fF and nearly flat near mid-supply. It does not follow the MIM corner, so only the resistor's 10 % remains.
- The resistor is rppd, 0.5 um by 20 um (about 10 kohm), whose temperature coefficient is small.

## What failed

The first clkgen used cross-coupled NOR gates. Each phase was fed back from its complement, after the 1.5 pF output driver, through a short rppd and MIM delay. The gap was made of about seven gate delays and a small RC.

| Corner | Gap (ns) |
|---|---|
| ss_cold | 1.49 |
| tt | 0.96 |
| ff_cold | 0.65 |

A second version kept the MIM capacitor and fed the RC node into an inverter with a weak PMOS, meant to trip near the NMOS threshold so that the delay would shrink at slow corners. The weak pull-up was itself slow at ss_cold, and the spread grew (2.13 ns at ss_cold, 1.01 ns at ff_cold).

The cell that came next fed the RC from the NAND output ahead of the drivers and kept the MOS capacitor, but two NAND gates followed its receiver before the drivers. With the converter fan-out and 1 fF of wiring on each inner net, `.ci/run` on a clean clone of commit 1859191 gave nonoverlap_ns of 1.886 (tt), 2.416 (ss_cold), 2.264 (ss_hot) and 1.658 (ff_cold), only 0.08 ns inside 2.5 ns at ss_cold. That cell also cost the converter's transient many timepoints, and the note on the clock generator and the converter's timepoints describes how the present cell was reached.

## Result

From `signoff sim signoff/numpipetrim.toml clkgen --corner C` on commit fba4bf8, every phase loaded by its converter fan-out and estimated wire:

| Corner | nonoverlap_ns | nonoverlap_max_ns | early_ns | sample_delay_ns |
|---|---|---|---|---|
| tt | 1.977 | 2.010 | 0.829 | 45.26 |
| ss_cold | 1.996 | 2.053 | 1.237 | 44.87 |
| ss_hot | 2.078 | 2.128 | 1.154 | 44.87 |
| ff_cold | 1.863 | 1.887 | 0.609 | 45.56 |

The spread between the four corners is now 1.14. At the crossing conditions the gap ranges from 1.635 ns (ss_bcs) to 2.270 ns (ff_wcs), where the resistor corner is paired with the opposite MOS corner. The two gaps of a cycle differ by up to 57 ps, because p2 carries a larger fan-out than p1 and its driver rises more slowly.
