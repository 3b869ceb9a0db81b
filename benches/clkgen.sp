clkgen phase timing and power

* supplies from a ramp
vvddd vddd 0 pwl(0 0 5n {vdd})
vvss vss 0 0

* clock at 48 % duty through 50 ohm, 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 47.9n 100n)
rclk clk_src clk 50

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddd vss clkgen

* Each phase carries every gate it reaches in the converter, counted from the cells and
* levels below numpipetrim_analog, plus an estimated wire. tests/test_clock_loads.py
* counts both again from the netlists and fails on any difference.
*
* phase gates  width um  cells  route um  wire fF  reaches
* p1       19      36.5      7    810    148   bootstraps, core_a, stages 3 and 5, OTAs B and C
* p1b      30      92.5     10    900    165   bootstraps, core_a, stages 3 and 5, OTAs B and C, decoders 2, 4, 6
* p1e       6        20      3    690    126   core_a summing switches, stages 3 and 5
* p1eb     45      19.8      9    870    159   comparator strobes of sub-ADCs 1, 3, 5 and the flash
* p2       27      83.5      6    780    143   core_a, stages 2, 4 and 6, OTAs B and C
* p2b      30     292.5      9    870    159   core_a, stages 2, 4 and 6, OTAs B and C, decoders 1, 3, 5
* p2e       6        16      3    690    126   summing switches of stages 2, 4 and 6
* p2eb     30      13.2      6    780    143   comparator strobes of sub-ADCs 2, 4, 6
*
* A gate whose switch has a source or drain on a rail has both tied to that rail, and
* every other gate has them at 0.6 V, the common mode of the signals it passes, so the
* channel forms at the gate voltage it does in the converter. Bulks follow the cell.
* The ties have their own sources so that the gate charge they return does not appear
* in the clkgen supply current.
*
* The route of each phase is a Metal3 trunk of 600 um along the pipeline (bootstraps,
* pair A, pair B, pair C, sub-ADCs and flash in a row, clkgen at the stage-1 end) plus
* a 30 um branch into each cell it reaches, at 0.183 fF/um, the Metal3 capacitance of
* the OpenROAD flow's IHP SG13G2 platform RC settings. The 600 um is estimated from the
* area of the capacitors and devices (about 12700 um2 of MIM and 5000 um2 of gate, a
* macro of roughly 600 um by 100 um), so replace it with the extracted routes once the
* macro is drawn.

* load ties
vtie_low tie_low 0 0
vtie_high tie_high 0 pwl(0 0 5n {vdd})
vtie_mid tie_mid 0 0.6

* wire of each phase
cwire_p1 p1 vss 148f
cwire_p1b p1b vss 165f
cwire_p1e p1e vss 126f
cwire_p1eb p1eb vss 159f
cwire_p2 p2 vss 143f
cwire_p2b p2b vss 159f
cwire_p2e p2e vss 126f
cwire_p2eb p2eb vss 143f

* gates of each phase
* p1
xl_p1_front_bootp_hold_on tie_mid p1 tie_mid tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1_front_bootn_hold_on tie_mid p1 tie_mid tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1_paira_core_cm_bias tie_mid p1 tie_mid tie_low sg13_lv_nmos w=2u l=0.5u ng=1
xl_p1_paira_core_sw_i2p tie_mid p1 tie_mid tie_low sg13_lv_nmos w=2u l=0.13u ng=1
xl_p1_paira_core_sw_i2n tie_mid p1 tie_mid tie_low sg13_lv_nmos w=2u l=0.13u ng=1
xl_p1_pairb_odd_samp_n_sp tie_mid p1 tie_mid tie_low sg13_lv_nmos w=3.6u l=0.13u ng=1
xl_p1_pairb_odd_samp_n_fp tie_mid p1 tie_mid tie_low sg13_lv_nmos w=3.6u l=0.13u ng=1
xl_p1_pairb_odd_samp_n_sn tie_mid p1 tie_mid tie_low sg13_lv_nmos w=3.6u l=0.13u ng=1
xl_p1_pairb_odd_samp_n_fn tie_mid p1 tie_mid tie_low sg13_lv_nmos w=3.6u l=0.13u ng=1
xl_p1_pairb_ota_cm_bias tie_mid p1 tie_mid tie_low sg13_lv_nmos w=1u l=0.5u ng=1
xl_p1_pairb_ota_sw_i2p tie_mid p1 tie_mid tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1_pairb_ota_sw_i2n tie_mid p1 tie_mid tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1_pairc_odd_samp_n_sp tie_mid p1 tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p1_pairc_odd_samp_n_fp tie_mid p1 tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p1_pairc_odd_samp_n_sn tie_mid p1 tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p1_pairc_odd_samp_n_fn tie_mid p1 tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p1_pairc_ota_cm_bias tie_mid p1 tie_mid tie_low sg13_lv_nmos w=0.5u l=0.5u ng=1
xl_p1_pairc_ota_sw_i2p tie_mid p1 tie_mid tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p1_pairc_ota_sw_i2n tie_mid p1 tie_mid tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1

* p1b
xl_p1b_front_bootp_bot_gnd tie_low p1b tie_low tie_low sg13_lv_nmos w=2u l=0.13u ng=1
xl_p1b_front_bootp_gate_off tie_low p1b tie_low tie_low sg13_lv_nmos w=3u l=0.13u ng=1
xl_p1b_front_bootn_bot_gnd tie_low p1b tie_low tie_low sg13_lv_nmos w=2u l=0.13u ng=1
xl_p1b_front_bootn_gate_off tie_low p1b tie_low tie_low sg13_lv_nmos w=3u l=0.13u ng=1
xl_p1b_paira_core_cm_ref_p tie_mid p1b tie_mid tie_high sg13_lv_pmos w=6u l=0.13u ng=1
xl_p1b_paira_core_cm_ref_n tie_mid p1b tie_mid tie_high sg13_lv_pmos w=6u l=0.13u ng=1
xl_p1b_pairb_odd_samp_p_sp tie_mid p1b tie_mid tie_high sg13_lv_pmos w=7.2u l=0.13u ng=1
xl_p1b_pairb_odd_samp_p_fp tie_mid p1b tie_mid tie_high sg13_lv_pmos w=7.2u l=0.13u ng=1
xl_p1b_pairb_odd_samp_p_sn tie_mid p1b tie_mid tie_high sg13_lv_pmos w=7.2u l=0.13u ng=1
xl_p1b_pairb_odd_samp_p_fn tie_mid p1b tie_mid tie_high sg13_lv_pmos w=7.2u l=0.13u ng=1
xl_p1b_pairb_ota_cm_ref_p tie_mid p1b tie_mid tie_high sg13_lv_pmos w=3u l=0.13u ng=1
xl_p1b_pairb_ota_cm_ref_n tie_mid p1b tie_mid tie_high sg13_lv_pmos w=3u l=0.13u ng=1
xl_p1b_pairc_odd_samp_p_sp tie_mid p1b tie_mid tie_high sg13_lv_pmos w=4.8u l=0.13u ng=1
xl_p1b_pairc_odd_samp_p_fp tie_mid p1b tie_mid tie_high sg13_lv_pmos w=4.8u l=0.13u ng=1
xl_p1b_pairc_odd_samp_p_sn tie_mid p1b tie_mid tie_high sg13_lv_pmos w=4.8u l=0.13u ng=1
xl_p1b_pairc_odd_samp_p_fn tie_mid p1b tie_mid tie_high sg13_lv_pmos w=4.8u l=0.13u ng=1
xl_p1b_pairc_ota_cm_ref_p tie_mid p1b tie_mid tie_high sg13_lv_pmos w=1.5u l=0.13u ng=1
xl_p1b_pairc_ota_cm_ref_n tie_mid p1b tie_mid tie_high sg13_lv_pmos w=1.5u l=0.13u ng=1
xl_p1b_sub2_decoder_m1 tie_high p1b tie_high tie_high sg13_lv_pmos w=3u l=0.13u ng=1
xl_p1b_sub2_decoder_m4 tie_low p1b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p1b_sub2_decoder_m9 tie_low p1b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p1b_sub2_decoder_m12 tie_low p1b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p1b_sub4_decoder_m1 tie_high p1b tie_high tie_high sg13_lv_pmos w=3u l=0.13u ng=1
xl_p1b_sub4_decoder_m4 tie_low p1b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p1b_sub4_decoder_m9 tie_low p1b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p1b_sub4_decoder_m12 tie_low p1b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p1b_sub6_decoder_m1 tie_high p1b tie_high tie_high sg13_lv_pmos w=3u l=0.13u ng=1
xl_p1b_sub6_decoder_m4 tie_low p1b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p1b_sub6_decoder_m9 tie_low p1b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p1b_sub6_decoder_m12 tie_low p1b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1

* p1e
xl_p1e_paira_core_sum1p tie_mid p1e tie_mid tie_low sg13_lv_nmos w=6u l=0.13u ng=1
xl_p1e_paira_core_sum1n tie_mid p1e tie_mid tie_low sg13_lv_nmos w=6u l=0.13u ng=1
xl_p1e_pairb_odd_sum_p tie_mid p1e tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p1e_pairb_odd_sum_n tie_mid p1e tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p1e_pairc_odd_sum_p tie_mid p1e tie_mid tie_low sg13_lv_nmos w=1.6u l=0.13u ng=1
xl_p1e_pairc_odd_sum_n tie_mid p1e tie_mid tie_low sg13_lv_nmos w=1.6u l=0.13u ng=1

* p1eb
xl_p1eb_sub1_high_m5 tie_low p1eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1eb_sub1_high_m12 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub1_high_m13 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub1_high_m14 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub1_high_m15 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub1_low_m5 tie_low p1eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1eb_sub1_low_m12 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub1_low_m13 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub1_low_m14 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub1_low_m15 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub3_high_m5 tie_low p1eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1eb_sub3_high_m12 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub3_high_m13 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub3_high_m14 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub3_high_m15 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub3_low_m5 tie_low p1eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1eb_sub3_low_m12 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub3_low_m13 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub3_low_m14 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub3_low_m15 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub5_high_m5 tie_low p1eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1eb_sub5_high_m12 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub5_high_m13 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub5_high_m14 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub5_high_m15 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub5_low_m5 tie_low p1eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1eb_sub5_low_m12 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub5_low_m13 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub5_low_m14 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_sub5_low_m15 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_top_m5 tie_low p1eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1eb_flash_top_m12 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_top_m13 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_top_m14 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_top_m15 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_mid_m5 tie_low p1eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1eb_flash_mid_m12 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_mid_m13 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_mid_m14 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_mid_m15 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_bottom_m5 tie_low p1eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p1eb_flash_bottom_m12 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_bottom_m13 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_bottom_m14 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p1eb_flash_bottom_m15 tie_high p1eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1

* p2
xl_p2_paira_core_cm_on_p tie_mid p2 tie_mid tie_low sg13_lv_nmos w=6u l=0.13u ng=1
xl_p2_paira_core_cm_on_n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=6u l=0.13u ng=1
xl_p2_paira_core_cm_ctl tie_mid p2 tie_mid tie_low sg13_lv_nmos w=2u l=0.5u ng=1
xl_p2_paira_core_sw_i1p tie_mid p2 tie_mid tie_low sg13_lv_nmos w=2u l=0.13u ng=1
xl_p2_paira_core_sw_i1n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=2u l=0.13u ng=1
xl_p2_paira_core_sw_o1p_n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=8u l=0.13u ng=4
xl_p2_paira_core_sw_o1n_n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=8u l=0.13u ng=4
xl_p2_paira_stage2_samp_n_sp tie_mid p2 tie_mid tie_low sg13_lv_nmos w=6u l=0.13u ng=1
xl_p2_paira_stage2_samp_n_sn tie_mid p2 tie_mid tie_low sg13_lv_nmos w=6u l=0.13u ng=1
xl_p2_pairb_even_samp_n_sp tie_mid p2 tie_mid tie_low sg13_lv_nmos w=3.6u l=0.13u ng=1
xl_p2_pairb_even_samp_n_sn tie_mid p2 tie_mid tie_low sg13_lv_nmos w=3.6u l=0.13u ng=1
xl_p2_pairb_ota_cm_on_p tie_mid p2 tie_mid tie_low sg13_lv_nmos w=3u l=0.13u ng=1
xl_p2_pairb_ota_cm_on_n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=3u l=0.13u ng=1
xl_p2_pairb_ota_cm_ctl tie_mid p2 tie_mid tie_low sg13_lv_nmos w=1u l=0.5u ng=1
xl_p2_pairb_ota_sw_i1p tie_mid p2 tie_mid tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p2_pairb_ota_sw_i1n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p2_pairb_ota_sw_o1p_n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=4u l=0.13u ng=4
xl_p2_pairb_ota_sw_o1n_n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=4u l=0.13u ng=4
xl_p2_pairc_even_samp_n_sp tie_mid p2 tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p2_pairc_even_samp_n_sn tie_mid p2 tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p2_pairc_ota_cm_on_p tie_mid p2 tie_mid tie_low sg13_lv_nmos w=1.5u l=0.13u ng=1
xl_p2_pairc_ota_cm_on_n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=1.5u l=0.13u ng=1
xl_p2_pairc_ota_cm_ctl tie_mid p2 tie_mid tie_low sg13_lv_nmos w=0.5u l=0.5u ng=1
xl_p2_pairc_ota_sw_i1p tie_mid p2 tie_mid tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2_pairc_ota_sw_i1n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2_pairc_ota_sw_o1p_n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=2u l=0.13u ng=4
xl_p2_pairc_ota_sw_o1n_n tie_mid p2 tie_mid tie_low sg13_lv_nmos w=2u l=0.13u ng=4

* p2b
xl_p2b_paira_core_cm_op_p tie_mid p2b tie_mid tie_high sg13_lv_pmos w=18u l=0.13u ng=2
xl_p2b_paira_core_cm_op_n tie_mid p2b tie_mid tie_high sg13_lv_pmos w=18u l=0.13u ng=2
xl_p2b_paira_core_sw_o1p_p tie_mid p2b tie_mid tie_mid sg13_lv_pmos w=48u l=0.13u ng=5
xl_p2b_paira_core_sw_o1n_p tie_mid p2b tie_mid tie_mid sg13_lv_pmos w=48u l=0.13u ng=5
xl_p2b_paira_stage2_samp_p_sp tie_mid p2b tie_mid tie_high sg13_lv_pmos w=12u l=0.13u ng=1
xl_p2b_paira_stage2_samp_p_sn tie_mid p2b tie_mid tie_high sg13_lv_pmos w=12u l=0.13u ng=1
xl_p2b_pairb_even_samp_p_sp tie_mid p2b tie_mid tie_high sg13_lv_pmos w=7.2u l=0.13u ng=1
xl_p2b_pairb_even_samp_p_sn tie_mid p2b tie_mid tie_high sg13_lv_pmos w=7.2u l=0.13u ng=1
xl_p2b_pairb_ota_cm_op_p tie_mid p2b tie_mid tie_high sg13_lv_pmos w=9u l=0.13u ng=2
xl_p2b_pairb_ota_cm_op_n tie_mid p2b tie_mid tie_high sg13_lv_pmos w=9u l=0.13u ng=2
xl_p2b_pairb_ota_sw_o1p_p tie_mid p2b tie_mid tie_mid sg13_lv_pmos w=24u l=0.13u ng=5
xl_p2b_pairb_ota_sw_o1n_p tie_mid p2b tie_mid tie_mid sg13_lv_pmos w=24u l=0.13u ng=5
xl_p2b_pairc_even_samp_p_sp tie_mid p2b tie_mid tie_high sg13_lv_pmos w=4.8u l=0.13u ng=1
xl_p2b_pairc_even_samp_p_sn tie_mid p2b tie_mid tie_high sg13_lv_pmos w=4.8u l=0.13u ng=1
xl_p2b_pairc_ota_cm_op_p tie_mid p2b tie_mid tie_high sg13_lv_pmos w=4.5u l=0.13u ng=2
xl_p2b_pairc_ota_cm_op_n tie_mid p2b tie_mid tie_high sg13_lv_pmos w=4.5u l=0.13u ng=2
xl_p2b_pairc_ota_sw_o1p_p tie_mid p2b tie_mid tie_mid sg13_lv_pmos w=12u l=0.13u ng=5
xl_p2b_pairc_ota_sw_o1n_p tie_mid p2b tie_mid tie_mid sg13_lv_pmos w=12u l=0.13u ng=5
xl_p2b_sub1_decoder_m1 tie_high p2b tie_high tie_high sg13_lv_pmos w=3u l=0.13u ng=1
xl_p2b_sub1_decoder_m4 tie_low p2b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2b_sub1_decoder_m9 tie_low p2b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2b_sub1_decoder_m12 tie_low p2b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2b_sub3_decoder_m1 tie_high p2b tie_high tie_high sg13_lv_pmos w=3u l=0.13u ng=1
xl_p2b_sub3_decoder_m4 tie_low p2b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2b_sub3_decoder_m9 tie_low p2b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2b_sub3_decoder_m12 tie_low p2b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2b_sub5_decoder_m1 tie_high p2b tie_high tie_high sg13_lv_pmos w=3u l=0.13u ng=1
xl_p2b_sub5_decoder_m4 tie_low p2b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2b_sub5_decoder_m9 tie_low p2b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1
xl_p2b_sub5_decoder_m12 tie_low p2b tie_low tie_low sg13_lv_nmos w=0.5u l=0.13u ng=1

* p2e
xl_p2e_paira_stage2_sum_p tie_mid p2e tie_mid tie_low sg13_lv_nmos w=4u l=0.13u ng=1
xl_p2e_paira_stage2_sum_n tie_mid p2e tie_mid tie_low sg13_lv_nmos w=4u l=0.13u ng=1
xl_p2e_pairb_even_sum_p tie_mid p2e tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p2e_pairb_even_sum_n tie_mid p2e tie_mid tie_low sg13_lv_nmos w=2.4u l=0.13u ng=1
xl_p2e_pairc_even_sum_p tie_mid p2e tie_mid tie_low sg13_lv_nmos w=1.6u l=0.13u ng=1
xl_p2e_pairc_even_sum_n tie_mid p2e tie_mid tie_low sg13_lv_nmos w=1.6u l=0.13u ng=1

* p2eb
xl_p2eb_sub2_high_m5 tie_low p2eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p2eb_sub2_high_m12 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub2_high_m13 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub2_high_m14 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub2_high_m15 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub2_low_m5 tie_low p2eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p2eb_sub2_low_m12 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub2_low_m13 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub2_low_m14 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub2_low_m15 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub4_high_m5 tie_low p2eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p2eb_sub4_high_m12 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub4_high_m13 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub4_high_m14 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub4_high_m15 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub4_low_m5 tie_low p2eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p2eb_sub4_low_m12 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub4_low_m13 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub4_low_m14 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub4_low_m15 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub6_high_m5 tie_low p2eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p2eb_sub6_high_m12 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub6_high_m13 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub6_high_m14 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub6_high_m15 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub6_low_m5 tie_low p2eb tie_low tie_low sg13_lv_nmos w=1u l=0.13u ng=1
xl_p2eb_sub6_low_m12 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub6_low_m13 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub6_low_m14 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
xl_p2eb_sub6_low_m15 tie_high p2eb tie_high tie_high sg13_lv_pmos w=0.3u l=0.13u ng=1
* Print ngspice's resource use at the end, its Newton iterations among it, for
* tools/cost_table.py
.option acct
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
