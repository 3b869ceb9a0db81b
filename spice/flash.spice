* Two-bit flash back end

.subckt flash inp inn r500 r600 r700 strobe f2 f1 f0 vddd vss

* The flash has no redundancy, so its comparators must stay within 10 mV at 3 sigma.
* Their preamplifier pairs have 32 times the gate area of the sub-ADC ones at a width
* over length of 9.6, which keeps the tail node near 0.4 V and the pair device at the
* 0.7 V input saturated at fast process, 85 C and 1.08 V with 130 um loads. The latch
* devices are eight times as wide, because the preamplifier gain of about 3 divides
* their offset too little at the sub-ADC sizes.
xtop inp inn r700 r500 strobe f2 f2_b vddd vss comparator scale=16 pair_length=2u load_length=130u latch_scale=8
xmid inp inn r600 r600 strobe f1 f1_b vddd vss comparator scale=16 pair_length=2u load_length=130u latch_scale=8
xbottom inp inn r500 r700 strobe f0 f0_b vddd vss comparator scale=16 pair_length=2u load_length=130u latch_scale=8

.ends flash
