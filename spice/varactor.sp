* tank varactor, AC-coupled
.subckt varactor outp outn vtune vbias_var precharge vdd vss
* tuning capacitance, wells on vtune
* short gate for Q near 10 in the steep region, 1.6 pF at the top, sized for the tuning at ff_cold and ss_hot
xvar_p gate_p vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=672
* matches xvar_p
xvar_n gate_n vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=672

* coupling to the tank
* 7.7 pF, five times the varactor's largest capacitance
xcouple_p outp gate_p sky130_fd_pr__cap_mim_m3_1 w=62 l=62 mf=1
* matches xcouple_p
xcouple_n outn gate_n sky130_fd_pr__cap_mim_m3_1 w=62 l=62 mf=1

* gate bias
* About 0.5 MOhm, so the gates' thermal noise is filtered from about 40 kHz. The gates'
* mean level then takes microseconds to follow an amplitude change, so the gates are
* precharged while the core is off.
xbias_p vbias_var gate_p vss sky130_fd_pr__res_high_po w=0.35 l=538
* matches xbias_p
xbias_n vbias_var gate_n vss sky130_fd_pr__res_high_po w=0.35 l=538

* precharge switches
* about 2 kOhm near 1.25 V, mostly the PMOS, small against the gate resistors
xpre_p_n gate_p precharge vbias_var vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* carries the charge at the gates' level
xpre_p_p gate_p precharge_b vbias_var vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xpre_p_n
xpre_n_n gate_n precharge vbias_var vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xpre_p_p
xpre_n_p gate_n precharge_b vbias_var vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge inverter, static
xpre_inv_p precharge_b precharge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static control, minimum drive
xpre_inv_n precharge_b precharge vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimate
cw_gate_p gate_p vss 5f
* wire estimate
cw_gate_n gate_n vss 5f
.ends varactor
