* Two-bit flash back end

.subckt flash inp inn r500 r600 r700 strobe f2 f1 f0 vddd vss

* The flash has no redundancy, so its comparators have eight times the preamplifier
* pair area of the sub-ADC ones to meet 20 mV of offset at 3 sigma. Their loads are
* 150 um instead of 190 um, because at fast process, 85 C and 1.08 V the longer loads
* pushed the pair device at the 0.7 V input into triode and the preamplifier gain fell
* from 3.4 to 1.4.
xtop inp inn r700 r500 strobe f2 f2_b vddd vss comparator scale=8 load_length=150u
xmid inp inn r600 r600 strobe f1 f1_b vddd vss comparator scale=8 load_length=150u
xbottom inp inn r500 r700 strobe f0 f0_b vddd vss comparator scale=8 load_length=150u

.ends flash
