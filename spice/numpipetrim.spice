* numpipetrim converter core

* Input switches onto the stage-1 capacitors
.subckt front vinp vinn cs1p cs1n cf1p cf1n p1 p1b vdda vss
xbootp vinp cs1p cf1p p1 p1b vdda vss bootstrap
xbootn vinn cs1n cf1n p1 p1b vdda vss bootstrap
.ends front

* Stages 1 and 2 around OTA A
* An even stage samples the output of its own OTA and amplifies onto it,
* so its Cf bottom plates sit on that output in both phases.
.subckt pair_a cs1p cs1n cf1p cf1n outp outn up1 mid1 down1 up2 mid2 down2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb trim0 trim1 trim2 trim3
+ vrefp vrefn vcm vcmi nbias vdda vddd vss
xcore cs1p cs1n cf1p cf1n sum2p sum2n outp outn outp outn
+ p1 p1b p1e p1eb p2 p2b trim0 trim1 trim2 trim3 vcmi vcm nbias vdda vss core_a
xdac cs1p cs1n up1 mid1 down1 vrefp vrefn vcm vddd vss dac1
xstage2 outp outn sum2p sum2n p2 p2b p2e p2eb up2 mid2 down2
+ vrefp vrefn vcm vcmi vddd vss stage_even scale=1
.ends pair_a

* Two later stages around one shared OTA
.subckt pair inp inn outp outn upodd midodd downodd upeven mideven downeven
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vrefp vrefn vcm vcmi nbias vdda vddd vss
+ oddscale=0.6 evenscale=0.6 otascale=0.5
xodd inp inn sum1p sum1n cf1p cf1n p1 p1b p1e p1eb upodd midodd downodd
+ vrefp vrefn vcm vcmi vddd vss stage scale={oddscale}
xeven outp outn sum2p sum2n p2 p2b p2e p2eb upeven mideven downeven
+ vrefp vrefn vcm vcmi vddd vss stage_even scale={evenscale}
xota sum1p sum1n cf1p cf1n sum2p sum2n outp outn outp outn
+ p1 p1b p2 p2b vcm nbias vdda vss ota scale={otascale}
.ends pair

* Whole analog converter: raw stage decisions out
.subckt numpipetrim_analog vinp vinn clk vrefp vrefn vcm vcmi ibias
+ trim0 trim1 trim2 trim3
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14
+ vdda vddd vss

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddd vss clkgen
xbias ibias nbias_a nbias_b nbias_c vdda vss bias
xladder vrefp vrefn r500 r550 r600 r650 r700 vss refladder

xfront vinp vinn cs1p cs1n cf1p cf1n p1 p1b vdda vss front
xpaira cs1p cs1n cf1p cf1n outap outan up1 mid1 down1 up2 mid2 down2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb trim0 trim1 trim2 trim3
+ vrefp vrefn vcm vcmi nbias_a vdda vddd vss pair_a
xpairb outap outan outbp outbn up3 mid3 down3 up4 mid4 down4
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vrefp vrefn vcm vcmi nbias_b vdda vddd vss pair
+ oddscale=0.6 evenscale=0.6 otascale=0.5
xpairc outbp outbn outcp outcn up5 mid5 down5 up6 mid6 down6
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vrefp vrefn vcm vcmi nbias_c vdda vddd vss pair
+ oddscale=0.4 evenscale=0.4 otascale=0.25

* Sub-ADCs: each fires as its stage stops sampling
xsub1 vinp vinn r650 r550 p1eb p2 p2b up1 mid1 down1 raw1 raw0 vddd vss subadc
xsub2 outap outan r650 r550 p2eb p1 p1b up2 mid2 down2 raw3 raw2 vddd vss subadc
xsub3 outap outan r650 r550 p1eb p2 p2b up3 mid3 down3 raw5 raw4 vddd vss subadc
xsub4 outbp outbn r650 r550 p2eb p1 p1b up4 mid4 down4 raw7 raw6 vddd vss subadc
xsub5 outbp outbn r650 r550 p1eb p2 p2b up5 mid5 down5 raw9 raw8 vddd vss subadc
xsub6 outcp outcn r650 r550 p2eb p1 p1b up6 mid6 down6 raw11 raw10 vddd vss subadc
xflash outcp outcn r500 r600 r700 p1eb raw14 raw13 raw12 vddd vss flash
.ends numpipetrim_analog
