* LC oscillator core with Gm cells and band bank
.subckt vco_core outp outn ct core_bias cell_bias fixed_bias gm_en3 gm_en2 gm_en1 gm_en0
+ band3 band2 band1 band0 vcore vdd vss

* core pair
* 1.4 mA a side at Vgs near 0.75 V, lvt to keep the centre tap low for the tail's headroom
xpair_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* matches xpair_p
xpair_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* core tail and its replica
* 100 replica fingers for 2.8 mA, lvt so that fixed_bias stays high enough for an NMOS sink
xtail ct core_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=100 ad=58 as=59.16 pd=429 ps=437.6
* one 4 um finger, 28 uA
xfixed fixed_bias fixed_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two 4 um fingers, 60 uA
xcell_ref cell_bias cell_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Gm cell 0
* twenty 4 um replica fingers for 0.6 mA
xcell_tail0 cell_tail0 cell_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* drain-side switch, about 30 mV drop at 0.6 mA
xcell_switch0 ct cell_off0 cell_tail0 vcore sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* the core pair scaled by 0.6/2.8, as the tail
xcell_pair_p0 outp outn cell_foot0 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* matches xcell_pair_p0
xcell_pair_n0 outn outp cell_foot0 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* footer of about 35 Ohm, open when off so the segment's sources float
xcell_foot0 cell_foot0 gm_en0 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* static control, minimum drive
xcell_inv_p0 cell_off0 gm_en0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static control, minimum drive
xcell_inv_n0 cell_off0 gm_en0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Gm cell 1
* twenty 4 um replica fingers for 0.6 mA
xcell_tail1 cell_tail1 cell_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* drain-side switch, about 30 mV drop at 0.6 mA
xcell_switch1 ct cell_off1 cell_tail1 vcore sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* the core pair scaled by 0.6/2.8, as the tail
xcell_pair_p1 outp outn cell_foot1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* matches xcell_pair_p1
xcell_pair_n1 outn outp cell_foot1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* footer of about 35 Ohm, open when off so the segment's sources float
xcell_foot1 cell_foot1 gm_en1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* static control, minimum drive
xcell_inv_p1 cell_off1 gm_en1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static control, minimum drive
xcell_inv_n1 cell_off1 gm_en1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Gm cell 2
* twenty 4 um replica fingers for 0.6 mA
xcell_tail2 cell_tail2 cell_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* drain-side switch, about 30 mV drop at 0.6 mA
xcell_switch2 ct cell_off2 cell_tail2 vcore sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* the core pair scaled by 0.6/2.8, as the tail
xcell_pair_p2 outp outn cell_foot2 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* matches xcell_pair_p2
xcell_pair_n2 outn outp cell_foot2 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* footer of about 35 Ohm, open when off so the segment's sources float
xcell_foot2 cell_foot2 gm_en2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* static control, minimum drive
xcell_inv_p2 cell_off2 gm_en2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static control, minimum drive
xcell_inv_n2 cell_off2 gm_en2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Gm cell 3
* twenty 4 um replica fingers for 0.6 mA
xcell_tail3 cell_tail3 cell_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* drain-side switch, about 30 mV drop at 0.6 mA
xcell_switch3 ct cell_off3 cell_tail3 vcore sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* the core pair scaled by 0.6/2.8, as the tail
xcell_pair_p3 outp outn cell_foot3 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* matches xcell_pair_p3
xcell_pair_n3 outn outp cell_foot3 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* footer of about 35 Ohm, open when off so the segment's sources float
xcell_foot3 cell_foot3 gm_en3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* static control, minimum drive
xcell_inv_p3 cell_off3 gm_en3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static control, minimum drive
xcell_inv_n3 cell_off3 gm_en3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band bit 0
* 66 fF, 1 bank unit; the unit is 5% under the first cut to keep the step under 90 MHz at ss_hot
xbank_cap_p0 outp bank_p0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 mf=1
* matches xbank_cap_p0
xbank_cap_n0 outn bank_n0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 mf=1
* Q near 50 at 4 GHz with its pair of capacitors. Every bit's switch scales with its capacitors, so
* that the off capacitance takes the same share of each bit and the steps stay binary once drawn.
xbank_switch0 bank_p0 band0 bank_n0 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* about 20 kOhm, reverse-biases the junctions while off
xbank_bias_p0 bank_p0 band_off0 vss sky130_fd_pr__res_high_po w=0.35 l=20
* matches xbank_bias_p0
xbank_bias_n0 bank_n0 band_off0 vss sky130_fd_pr__res_high_po w=0.35 l=20
* static control, minimum drive
xbank_inv_p0 band_off0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static control, minimum drive
xbank_inv_n0 band_off0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band bit 1
* 131 fF, 2 bank units
xbank_cap_p1 outp bank_p1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 mf=1 m=2
* matches xbank_cap_p1
xbank_cap_n1 outn bank_n1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 mf=1 m=2
* twice bit 0's switch
xbank_switch1 bank_p1 band1 bank_n1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* about 20 kOhm, reverse-biases the junctions while off
xbank_bias_p1 bank_p1 band_off1 vss sky130_fd_pr__res_high_po w=0.35 l=20
* matches xbank_bias_p1
xbank_bias_n1 bank_n1 band_off1 vss sky130_fd_pr__res_high_po w=0.35 l=20
* static control, minimum drive
xbank_inv_p1 band_off1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static control, minimum drive
xbank_inv_n1 band_off1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band bit 2
* 258 fF, 4 bank units
xbank_cap_p2 outp bank_p2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 mf=1 m=4
* matches xbank_cap_p2
xbank_cap_n2 outn bank_n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 mf=1 m=4
* four times bit 0's switch
xbank_switch2 bank_p2 band2 bank_n2 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
* about 20 kOhm, reverse-biases the junctions while off
xbank_bias_p2 bank_p2 band_off2 vss sky130_fd_pr__res_high_po w=0.35 l=20
* matches xbank_bias_p2
xbank_bias_n2 bank_n2 band_off2 vss sky130_fd_pr__res_high_po w=0.35 l=20
* static control, minimum drive
xbank_inv_p2 band_off2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static control, minimum drive
xbank_inv_n2 band_off2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band bit 3
* 513 fF, 8 bank units
xbank_cap_p3 outp bank_p3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 mf=1 m=8
* matches xbank_cap_p3
xbank_cap_n3 outn bank_n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 mf=1 m=8
* eight times bit 0's switch
xbank_switch3 bank_p3 band3 bank_n3 vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.6 ps=283.2
* about 20 kOhm, reverse-biases the junctions while off
xbank_bias_p3 bank_p3 band_off3 vss sky130_fd_pr__res_high_po w=0.35 l=20
* matches xbank_bias_p3
xbank_bias_n3 bank_n3 band_off3 vss sky130_fd_pr__res_high_po w=0.35 l=20
* static control, minimum drive
xbank_inv_p3 band_off3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static control, minimum drive
xbank_inv_n3 band_off3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fixed tank capacitance
* 0.09 pF: cut from 0.23 pF by the drawn core's wiring, about 0.1 pF across the tank, and by the
* larger switches' off capacitance, so that 4.0 GHz at vmid falls on band 1 or above at ff_cold
xpad outp outn sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 mf=1

.ends vco_core
