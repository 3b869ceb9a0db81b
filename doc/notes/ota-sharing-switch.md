# OTA sharing switch at ss_cold

With 8 um / 16 um transmission gates between the OTA output and Cf, OTA A had 49 degrees of phase margin and a 47 MHz crossover at ss_cold. At 0.6 V and a 1.08 V supply the NMOS is off (90 kohm for 10 um) and the PMOS, with its well at vdda, is weak. The gate measured 4.2 kohm, which put a pole from its resistance and the series feedback capacitance near the crossover.

The PMOS half is now 48 um with its well on the OTA output, which removes its body effect: about 460 ohm at ss_cold and 160 ohm at tt. The well stays safe when the switch is open, because the two sides differ by at most 0.4 V. Phase margin at ss_cold rose to 76 degrees in the same bench.

Only the odd stage has these gates now. The even stage's Cf samples the OTA output in its sampling phase and feeds it back in its amplifying phase, so the level above wires it straight to the output. This removed four transistors from each OTA and the ports cf2p and cf2n, and it takes a series resistance out of the stage-2 loop.
