# Loop bench operating point

The first loop bench took over four minutes and its figures were wrong. Its operating point failed and ngspice fell back to a transient operating point. The summing nodes of the amplifying stages are connected only to open switches, and leakage put them near 0.81 V with reltol at 1e-4. The comparator latches made the operating point ambiguous as well.

The bench now gives the summing-node switches of the amplifying stages a gate voltage from a 30 nA replica. This leaves them just conducting, below 1 Mohm to vcmi. Raising the replica current to 100 nA moved the phase margins by 0.7 degree, so its effect on the figures is smaller than that. At ss_cold the replica voltage must come from an operating point with the switches fully on, so the deck reads it first and then applies it. Comparators are estimated capacitors. The six loops run on one circuit of three OTAs, with each source holding a DC value for the AC runs and a waveform for the clocked run, so the deck takes about 35 s.

## Even stages on the feedback side

The Cf of an even stage is wired to its OTA output in both phases, and the same stage samples that output through its own switches. Had the even stage stayed on the output side of the break, its closed sampling switch (with p2 high) would have joined outp to fbp around the 0 V source and bypassed the injection. The bench therefore connects the whole even stage, input and Cf, to fbp and fbn. The double injection gives the return ratio wherever a load sits in the loop, so this changes no figure.

The deck also prints dc_gain_a_stage2_db, OTA A's gain at 100 Hz in the stage-2 configuration, beside dc_gain_a_db for the stage-1 configuration.
