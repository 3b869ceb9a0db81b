# Non-overlap spread across corners

The gap between p1 and p2 must stay between 1.5 ns and 2.5 ns at every corner, a ratio of only 1.67 between the slowest and the fastest case. Gate delays alone move by more than that between ss at 1.08 V and -40 C and ff at 1.32 V and -40 C, so the gap in clkgen is set mostly by an RC delay whose corners are narrow.

## What failed

The first clkgen used cross-coupled NOR gates. Each phase was fed back from its complement, after the 1.5 pF output driver, through a short rppd and MIM delay. The gap was made of about seven gate delays and a small RC.

| Corner | Gap (ns) |
|---|---|
| ss_cold | 1.49 |
| tt | 0.96 |
| ff_cold | 0.65 |

A second version kept the MIM capacitor and fed the RC node into an inverter with a weak PMOS, meant to trip near the NMOS threshold so that the delay would shrink at slow corners. The weak pull-up was itself slow at ss_cold, and the spread grew (2.13 ns at ss_cold, 1.01 ns at ff_cold).

## Cause

Two effects add up. Gate delays change by a factor of about 2.2 between ss_cold and ff_cold. The MIM capacitor follows the cap corner and the rppd resistor follows the res corner, and both are wcs at the slow corners and bcs at the fast one, so an rppd and MIM time constant alone moves by 1.21/0.81 = 1.49.

## Fix

- The feedback RC is fed from the main phase's NAND output (p1i, p2i), ahead of the output drivers. The driver delay then appears on both sides of the gap and cancels, which leaves the RC, the receiver and two NAND gates.
- The delay capacitor is an NMOS and a PMOS gate in parallel (5 um by 2 um each), about 230 fF and nearly flat near mid-supply. It does not follow the MIM corner, so only the resistor's 10 % remains.
- The resistor is rppd, 0.5 um by 19 um (about 10 kohm), whose temperature coefficient is small.

## Result

Figures from benches/clkgen.sp through `signoff sim`, schematic netlist, on the cell before its inner nets carried estimated wiring:

| Corner | nonoverlap_ns | early_ns | sample_delay_ns | clkgen_power_uw |
|---|---|---|---|---|
| tt | 1.86 | 0.95 | 45.2 | 125 |
| ss_cold | 2.37 | 1.48 | 44.2 | 100 |
| ss_hot | 2.23 | 1.42 | 44.4 | 100 |
| ff_cold | 1.64 | 0.68 | 45.7 | 154 |

The crossing ff at 1.08 V and 85 C, run outside signoff with the same deck, gives 1.76 ns. The two gaps of a cycle agree within 1 ps, so nonoverlap_max_ns equals nonoverlap_ns. The margin is about 0.13 ns at each end, so a change of the output loads or of the NAND sizes needs the four corners run again.

With 1 fF of estimated wiring on each inner net, `.ci/run` on a clean clone of commit 1859191 gives nonoverlap_ns of 1.886 (tt), 2.416 (ss_cold), 2.264 (ss_hot) and 1.658 (ff_cold), and sample_delay_ns of 45.17, 44.11, 44.33 and 45.66. The margin to 2.5 ns at ss_cold is now 0.08 ns.

The clkgen bench now loads every phase by its converter fan-out (kit devices of the same sizes) and an estimated Metal3 wire, in place of the 1.5 pF and 0.3 pF loads of the figures above. The gap hardly moves, because it is set by the RC ahead of the drivers. The README gives the figures of the last clean-clone run.
