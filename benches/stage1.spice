* Stage-1 bench fixture: stage 1 loaded by stage 2

.subckt stage1_fixture vinp vinn clk vrefp vrefn vcm vcmi ibias trim0 trim1 trim2 trim3
+ outp outn qh ql vdda vddd vss
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddd vss clkgen
xbias ibias nbias_a nbias_b nbias_c vdda vss bias
xladder vrefp vrefn r500 r550 r600 r650 r700 vss refladder
xfront vinp vinn cs1p cs1n cf1p cf1n p1 p1b vdda vss front
xpaira cs1p cs1n cf1p cf1n outp outn up1 mid1 down1 up2 mid2 down2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb trim0 trim1 trim2 trim3
+ vrefp vrefn vcm vcmi nbias_a vdda vddd vss pair_a
xsub1 vinp vinn r650 r550 p1eb p2 p2b up1 mid1 down1 qh ql vddd vss subadc
xsub2 outp outn r650 r550 p2eb p1 p1b up2 mid2 down2 q2h q2l vddd vss subadc

* Stage 3 samples OTA A in p1; its DAC holds mid so its plates stay in range
xload3 outp outn sum3p sum3n cf3p cf3n p1 p1b p1e p1eb vss p2 vss
+ vrefp vrefn vcm vcmi vddd vss stage scale=0.6
.ends stage1_fixture
