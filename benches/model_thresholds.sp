* Comparator thresholds of the model, without mismatch

.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

* supplies and references
vvddsub vddsub 0 {vdd}
vvddflash vddflash 0 {vdd}
vvss vss 0 0
vrefp_src vrefp_src 0 0.8
rrefp vrefp_src vrefp 10
vrefn_src vrefn_src 0 0.4
rrefn vrefn_src vrefn 10
vcm_src vcm_src 0 0.6
rcm vcm_src vcm 10

xladder vrefp vrefn r500 r550 r600 r650 r700 vss refladder

* strobe at 10 MHz, evaluating from 0.5 ns
vstrobe strobe_src 0 pulse(0 {vdd} 0.5n 100p 100p 48n 100n)
rstrobe strobe_src strobe 50

* Each input comes through 1 kohm with 500 fF, about what an OTA output shows at the
* strobe edge.
vsubp sub_p1 sub_p2 dc 0.05
vsubpcm sub_p2 vcm 0
rsubp sub_p1 sub_inp 1k
csubp sub_inp vss 500f
vsubn sub_n1 sub_n2 dc -0.05
vsubncm sub_n2 vcm 0
rsubn sub_n1 sub_inn 1k
csubn sub_inn vss 500f

vlowp low_p1 low_p2 dc -0.05
vlowpcm low_p2 vcm 0
rlowp low_p1 low_inp 1k
clowp low_inp vss 500f
vlown low_n1 low_n2 dc 0.05
vlowncm low_n2 vcm 0
rlown low_n1 low_inn 1k
clown low_inn vss 500f

vf2p f2_p1 f2_p2 dc 0.1
vf2pcm f2_p2 vcm 0
rf2p f2_p1 f2_inp 1k
cf2p f2_inp vss 500f
vf2n f2_n1 f2_n2 dc -0.1
vf2ncm f2_n2 vcm 0
rf2n f2_n1 f2_inn 1k
cf2n f2_inn vss 500f

vf1p f1_p1 f1_p2 dc 0
vf1pcm f1_p2 vcm 0
rf1p f1_p1 f1_inp 1k
cf1p f1_inp vss 500f
vf1n f1_n1 f1_n2 dc 0
vf1ncm f1_n2 vcm 0
rf1n f1_n1 f1_inn 1k
cf1n f1_inn vss 500f

vf0p f0_p1 f0_p2 dc -0.1
vf0pcm f0_p2 vcm 0
rf0p f0_p1 f0_inp 1k
cf0p f0_inp vss 500f
vf0n f0_n1 f0_n2 dc 0.1
vf0ncm f0_n2 vcm 0
rf0n f0_n1 f0_inn 1k
cf0n f0_inn vss 500f

* Devices under test: one sub-ADC at each of its thresholds and one flash at each of
* its three, pa held low so that the decoders stay static. The comparators that are
* not judged in an instance still load its inputs and the ladder as in the converter.
xsub sub_inp sub_inn r650 r550 strobe vss vddsub up mid down qh ql vddsub vss subadc
xsublow low_inp low_inn r650 r550 strobe vss vddsub lowup lowmid lowdown lowqh lowql vddsub vss subadc
xflash f2_inp f2_inn r500 r600 r700 strobe f2 f1 f0 vddflash vss flash
xflashmid f1_inp f1_inn r500 r600 r700 strobe midf2 midf1 midf0 vddflash vss flash
xflashlow f0_inp f0_inn r500 r600 r700 strobe lowf2 lowf1 lowf0 vddflash vss flash

* Start every SR latch at q = 0. Without this the operating point leaves the latches
* at their metastable point.
.ic v(qh)=0 v(ql)=0 v(lowqh)=0 v(lowql)=0 v(f2)=0 v(f1)=0 v(f0)=0
.ic v(midf2)=0 v(midf1)=0 v(midf0)=0 v(lowf2)=0 v(lowf1)=0 v(lowf0)=0

.control
* Every search spans 128 mV either way, so that a ladder tap one segment (50 mV) off is
* still found; nine halvings end in 0.5 mV intervals.
set sub_span = 0.128
set flash_span = 0.128
set halvings = 9
.include $ROOT/benches/comparator_search.ctl

* Newton iterations of every analysis of the run, for tools/cost_table.py
rusage totiter
.endc
.end
