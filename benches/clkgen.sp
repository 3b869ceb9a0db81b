clkgen phase timing and power

* supplies from a ramp
vvddd vddd 0 pwl(0 0 5n {vdd})
vvss vss 0 0

* clock at 48 % duty through 50 ohm, 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 47.9n 100n)
rclk clk_src clk 50

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddd vss clkgen

* switch gates of stage 1, the bootstraps and stages 2 to 6 on the main phases,
* summing-node switches and comparator strobes on the early phases
cp1 p1 0 1.5p
cp1b p1b 0 1.5p
cp2 p2 0 1.5p
cp2b p2b 0 1.5p
cp1e p1e 0 0.3p
cp1eb p1eb 0 0.3p
cp2e p2e 0 0.3p
cp2eb p2eb 0 0.3p

.tran 20p 440n
.save v(p1) v(p1e) v(p2) v(p2e) i(vvddd)

* edges of the fourth cycle, clock rising at 320 ns and falling at 368 ns
.meas tran t_p1_rise when v(p1)={vdd/2} rise=1 td=300n
.meas tran t_p1e_fall when v(p1e)={vdd/2} fall=1 td=340n
.meas tran t_p1_fall when v(p1)={vdd/2} fall=1 td=340n
.meas tran t_p2_rise when v(p2)={vdd/2} rise=1 td=340n
.meas tran t_p2e_fall when v(p2e)={vdd/2} fall=1 td=400n
.meas tran t_p2_fall when v(p2)={vdd/2} fall=1 td=400n
.meas tran t_p1_rise_next when v(p1)={vdd/2} rise=1 td=400n
.meas tran i_vddd avg i(vvddd) from=220n to=420n

* figures in ns and uW
.meas tran gap_p1_p2_ns param='(t_p2_rise-t_p1_fall)*1e9'
.meas tran gap_p2_p1_ns param='(t_p1_rise_next-t_p2_fall)*1e9'
.meas tran nonoverlap_ns param='min(gap_p1_p2_ns,gap_p2_p1_ns)'
.meas tran nonoverlap_max_ns param='max(gap_p1_p2_ns,gap_p2_p1_ns)'
.meas tran early_ns param='(t_p1_fall-t_p1e_fall)*1e9'
.meas tran early_p2_ns param='(t_p2_fall-t_p2e_fall)*1e9'
.meas tran sample_delay_p2_ns param='(t_p2e_fall-t_p2_rise)*1e9'
.meas tran sample_delay_p1_ns param='(t_p1e_fall-t_p1_rise)*1e9'
* p1 is the shorter phase at this duty, so the worse of the two stands for a 52 % clock too
.meas tran sample_delay_ns param='min(sample_delay_p1_ns,sample_delay_p2_ns)'
.meas tran clkgen_power_uw param='-i_vddd*vdd*1e6'

.end
