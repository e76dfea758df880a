* Calibration logic through d_cosim
.subckt amplitude_cosim ref_in rst_n fdiv cmp_out ref_good
+ core_enable precharge amp_enable sel_check cmp_clk clamp cp_enable icp_code1 icp_code0
+ gm_en3 gm_en2 gm_en1 gm_en0 band3 band2 band1 band0 gm_lock calibration_failure finished

* Bridge the pins at half the supply
aadc [ref_in rst_n fdiv cmp_out ref_good] [ref_in_d rst_n_d fdiv_d cmp_out_d ref_good_d] amplitude_adc
alogic [ref_in_d rst_n_d fdiv_d cmp_out_d ref_good_d]
+ [core_enable_d precharge_d amp_enable_d sel_check_d cmp_clk_d clamp_d cp_enable_d icp_code1_d icp_code0_d
+ gm_en3_d gm_en2_d gm_en1_d gm_en0_d band3_d band2_d band1_d band0_d gm_lock_d calibration_failure_d finished_d]
+ amplitude_rtl
adac [core_enable_d precharge_d amp_enable_d sel_check_d cmp_clk_d clamp_d cp_enable_d icp_code1_d icp_code0_d
+ gm_en3_d gm_en2_d gm_en1_d gm_en0_d band3_d band2_d band1_d band0_d gm_lock_d calibration_failure_d finished_d]
+ [core_enable precharge amp_enable sel_check cmp_clk clamp cp_enable icp_code1 icp_code0
+ gm_en3 gm_en2 gm_en1 gm_en0 band3 band2 band1 band0 gm_lock calibration_failure finished]
+ amplitude_dac

* Every delay is set here because XSPICE defaults to 1 ns. The bench builds the .vvp into its run folder.
* libvvp runs once a process, so a deck may hold one Icarus instance and one transient.
.model amplitude_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model amplitude_rtl d_cosim(simulation="ivlng" sim_args=["./amplitude_cosim.vvp"] delay=10p)
.model amplitude_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.ends amplitude_cosim
