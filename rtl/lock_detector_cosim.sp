* Lock detector through d_cosim
.subckt lock_detector_cosim ref_clk rst_n fdiv wide locked loss_of_lock wide_clear

* Bridge the pins at half the supply
aadc [ref_clk rst_n fdiv wide] [ref_clk_d rst_n_d fdiv_d wide_d] lock_detector_adc
alogic [ref_clk_d rst_n_d fdiv_d wide_d] [locked_d loss_of_lock_d wide_clear_d] lock_detector_rtl
adac [locked_d loss_of_lock_d wide_clear_d] [locked loss_of_lock wide_clear] lock_detector_dac

* Every delay is set here because XSPICE defaults to 1 ns. Build the .vvp with make rtl.
* libvvp runs once a process, so a deck may hold one Icarus instance and one transient.
.model lock_detector_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model lock_detector_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/lock_detector.vvp"] delay=10p)
.model lock_detector_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.ends lock_detector_cosim
