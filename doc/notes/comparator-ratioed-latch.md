# Ratioed SR latch

A six-transistor SR latch was tried in place of the NOR latch and its two buffers: a cross-coupled inverter pair holding q and qb, with a PMOS on each side that the StrongARM output turns on to set that side. It would have saved six transistors in every comparator.

## What failed

The set PMOS (0.6 um) has to overpower the NMOS of the inverter that holds its side low (0.2 um). During the common-mode dip of the StrongARM outputs both set devices are partly on, and the one on the low side already fights that NMOS. The contention then depends on which state the latch holds, and it loads the two StrongARM outputs unequally. An input swept through the threshold in 0.5 mV steps at tt, with a 20 ns strobe period, gave decisions that alternated 1, 0, 1, 0 over bands of about 3 mV on the way up and on the way down, for the sub-ADC and the flash size alike. Without mismatch the threshold from the search also moved by -1.75 mV against -0.25 mV for the other cells.

## Fix

The ratioed latch was dropped. The NAND SR latch that replaced it has no contention, because the NMOS stack of each gate opens as its set PMOS turns on, and the input device at the bottom of the stack loads the StrongARM output the same way in either state. It saves four transistors instead of six.
