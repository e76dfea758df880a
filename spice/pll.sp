* alktankclock analog top
.subckt pll ref_in fdiv clk_out_p clk_out_n wide wide_clear cp_enable clamp amp_enable sel_check cmp_clk cmp_out
+ core_enable precharge ref_good
+ icp_code1 icp_code0 gm_en3 gm_en2 gm_en1 gm_en0 band3 band2 band1 band0 vdd vss

* bias
xbias ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref ref_good
+ core_enable vdd vss bias

* oscillator supply
xldo vdd vcore vref vss ldo

* loop
xpfd ref_in fdiv up upb dn dnb wide wide_clear vdd vss pfd
xcp up upb dn dnb vctrl icp_code1 icp_code0 cp_enable ibias_cp vdd vss charge_pump
xfilter vctrl vtune clamp vmid_clamp vdd vss loop_filter

* oscillator
xvco outp outn ct vtune vbias_var precharge core_bias cell_bias fixed_bias gm_en3 gm_en2 gm_en1 gm_en0
+ band3 band2 band1 band0 vcore vdd vss vco

* amplitude calibration
xdet outp outn ct sel_check vset peak reference check cmp_ref ibias_det vdd vss peak_detector
xcmp peak cmp_ref cmp_clk cmp_out vdd vss comparator
xamp peak reference amp_enable fixed_bias core_bias ibias_amp vdd vss amplitude_amp

* dividers and output
xdiv2 outp outn i_p i_n q_p q_n ibias_div vdd vss div2_cml
xbuf_out i_p i_n clk_out_p clk_out_n vdd vss cml_to_cmos
xbuf_fb q_p q_n fb_clk fb_clkb vdd vss cml_to_cmos
xdiv16 fb_clk fdiv vdd vss div16_tspc
.ends pll
