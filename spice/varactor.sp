* tank varactor, AC-coupled
.subckt varactor outp outn vtune vbias_var precharge vdd vss
* tuning capacitance, wells on vtune
* short gate for Q near 10 in the steep region, 1.33 pF at the top
xvar_p gate_p vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=560
* matches xvar_p
xvar_n gate_n vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=560

* coupling to the tank
* 6.5 pF, five times the varactor's largest capacitance
xcouple_p outp gate_p sky130_fd_pr__cap_mim_m3_1 w=57 l=57 mf=1
* matches xcouple_p
xcouple_n outn gate_n sky130_fd_pr__cap_mim_m3_1 w=57 l=57 mf=1

* gate bias
* About 5 kOhm, so the gates' mean level settles within about 40 ns. The swing shifts
* that level as the oscillation starts or its amplitude moves, and with 50 kOhm the
* frequency drifted by 50 MHz over 400 ns.
xbias_p vbias_var gate_p vss sky130_fd_pr__res_high_po w=0.35 l=5
* matches xbias_p
xbias_n vbias_var gate_n vss sky130_fd_pr__res_high_po w=0.35 l=5
xprechargeload vss precharge vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ interim gate load, no precharge switch yet
.ends varactor
