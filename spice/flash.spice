* Two-bit flash back end

.subckt flash inp inn r500 r600 r700 strobe f2 f1 f0 vddd vss

* The flash has no redundancy, so its comparators have six times the preamplifier
* pair area of the sub-ADC ones to meet 20 mV of offset at 3 sigma.
xtop inp inn r700 r500 strobe f2 f2_b vddd vss comparator scale=6
xmid inp inn r600 r600 strobe f1 f1_b vddd vss comparator scale=6
xbottom inp inn r500 r700 strobe f0 f0_b vddd vss comparator scale=6

.ends flash
