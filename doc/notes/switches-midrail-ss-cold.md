# Mid-rail switches at ss_cold

Every switch that passes vcm (0.6 V) or a signal near it works with little gate drive at 1.08 V. At ss and -40 C both device thresholds, raised by body effect, come close to half the supply. A transmission gate near 0.55 V is then about twenty times more resistive than at tt.

| Transmission gate, 1 um NMOS and 2 um PMOS, wells on the rails | 0.4 V | 0.55 V | 0.6 V | 0.8 V |
|---|---|---|---|---|
| tt, 1.2 V, 27 C (kohm) | 2.2 | 4.7 | 5.1 | 2.4 |
| ss, 1.08 V, -40 C (kohm) | 9.1 | 106 | 31 | 3.0 |
| ff, 1.32 V, -40 C (kohm) | 1.2 | 2.0 | 2.2 | 1.8 |

## What failed

In the first dac1 the vcm switch was a transmission gate of 16 um NMOS and 32 um PMOS with the PMOS well on vddd. Into 1 pF, a 0.2 V step on the mid code took 10.8 ns to reach 0.1 % at ss_cold (time constant about 1.5 ns), against 1.9 ns at tt. A resistance of that size in series with Cs also puts a zero near 100 MHz in the stage-1 feedback network, close to the OTA's crossover.

## Fix

The PMOS of every vcm switch, in dac1 and in the stage cell, has its well on vcm. Its source is always vcm, so the body effect disappears, and at ss_cold the PMOS alone conducts 21.6 kohm um at 0.6 V instead of 67.6 kohm um. The drain swings only from 0.4 V to 0.8 V, so the drain junction is forward biased by at most 0.2 V. The n-wells add a small capacitance to the vcm net.

| dac1, time to 0.1 % into 1 pF (ns) | up | mid | down |
|---|---|---|---|
| tt | 2.9 | 1.3 | 0.7 |
| ss_cold | 3.9 | 3.8 | 2.0 |
| ss_hot | 3.5 | 2.4 | 1.4 |
| ff_cold | 2.3 | 0.7 | 0.5 |

These times run from the rise of the decision signal and include the local inverter. They come from a stand-alone ngspice deck, outside the project's benches, with each plate preset to the far level through a bench switch.

## Open point

The sampling transmission gates of stages 2 to 6 pass the previous OTA's output (0.4 V to 0.8 V) and keep their wells on the rails. At scale 1 (6 um NMOS, 12 um PMOS) they reach about 18 kohm near 0.55 V at ss_cold, a time constant of 4.5 ns on 250 fF. A stand-alone stage check, with a bench amplifier and a 5 ns input settle, still gives residues within 0.14 mV of ideal at every corner. The margin is not large, so the settling bench with the real OTA should be run at ss_cold before it is relied on.
