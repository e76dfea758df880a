* bias generator
.subckt bias ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref ref_good
+ core_enable vdd vss

* beta multiplier core
xcorep1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, low threshold leaves room above the NMOS diode at 1.71 V
xcorep2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA diode
xcoren1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 20 uA diode, near weak inversion
xcoren2 vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ four times the diode
xcorer degen vss vss sky130_fd_pr__res_high_po w=1.41 l=13.62 $ sets 20 uA at tt
cw_vbp vbp vss 5f $ wire estimate
cw_vbn vbn vss 5f $ wire estimate

* start-up
xsupull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xsusense start vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the core current holds start low once running
xsukick vbp start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gates down while the core is off

* PMOS cascode gate
xpcbsrc vpd vpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ replica diode at 20 uA
xpcbres vpd vbpc vss sky130_fd_pr__res_high_po w=1.41 l=52.99 $ 0.25 V below the replica gate
xpcbsink vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 20 uA
cw_vbpc vbpc vss 5f $ wire estimate

* NMOS cascode gate
xncbsrc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA
xncbres vbnc vnd vss sky130_fd_pr__res_high_po w=1.41 l=52.99 $ 0.25 V above the replica gate
xncbdio vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ replica diode at 20 uA
cw_vbnc vbnc vss 5f $ wire estimate

* divider 100 uA, sourced
xdivsrc divs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ five units
xdivcas ibias_div vbpc divs vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ cascode, load diode near 0.7 V

* detector 10 uA, sourced
xdetsrc dets vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a unit
xdetcas ibias_det vbpc dets vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* amplitude amplifier 10 uA, sourced
xampsrc amps vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a unit
xampcas ibias_amp vbpc amps vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* core tail replica 28 uA, sunk
xfixsrc fixs vbn vss vss sky130_fd_pr__nfet_01v8 w=13.58 l=1 nf=7 ad=2.25 as=2.25 pd=17.84 ps=17.84 $ 1.4 units, trimmed for the Vds offset from the diode
xfixcas fixed_bias vbnc fixs vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ cascode, node near 0.7 V

* Gm cell replica 40 uA, sunk
xcelsrc cels vbn vss vss sky130_fd_pr__nfet_01v8 w=19.46 l=1 nf=10 ad=2.822 as=3.386 pd=22.36 ps=26.83 $ two units, trimmed for the Vds offset from the diode
xcelcas cell_bias vbnc cels vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ cascode, node near 0.7 V

* vbias_var and vmid string
* The regulator's reference (vref) is not built yet. It will be a further divider from vdd
* followed by a two-pole RC filter near 100 kHz.
xstra vdd vbias_var vss sky130_fd_pr__res_high_po w=1.41 l=20.0 $ 4.89 kOhm
xstrb vbias_var vmid vss sky130_fd_pr__res_high_po w=1.41 l=14.23 $ 3.56 kOhm, 0.4 V, where the kit's varactor is centred on vmid
xstrc vmid vss vss sky130_fd_pr__res_high_po w=1.41 l=31.57 $ 7.56 kOhm, vmid at 0.472 vdd, 4 kOhm Thevenin
xvardec vbias_var vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, filters the string's noise towards the varactor

* pump current, vmid across a resistor of R1's type
* The pump current is set by a supply fraction over res_high_po, not by the beta multiplier,
* so that Icp times R1 moves with the supply only.
xcptail cpt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
xcpin1 cpx cpr cpt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input on the resistor node
xcpin2 cpg vmid cpt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input on vmid
xcpld1 cpx cpx vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xcpld2 cpg cpx vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xcppass cpr cpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA pass device, Vsd matches the output's
xcpres cpr vss vss sky130_fd_pr__res_high_po w=1.41 l=183.05 $ 42.5 kOhm, 20 uA from vmid
xcpcomp cpg vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF dominant pole
xcpout ibias_cp cpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA out, no cascode so its Vsd matches the pass device
cw_cpr cpr vss 5f $ wire estimate
* interim outputs, supply-ratioed until the bandgap reference is placed
xclampfeed vmid vmid_clamp vss sky130_fd_pr__res_high_po w=5.73 l=1 $ near 100 Ohm, clamp feed
xsettop vdd vset vss sky130_fd_pr__res_high_po w=0.35 l=294 $ 7 units of 40 kOhm
xsetbot vset vss vss sky130_fd_pr__res_high_po w=0.35 l=84 $ 2 units, vset at 2/9 of vdd
xreftop vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 1 unit
xrefbot vref vss vss sky130_fd_pr__res_high_po w=0.35 l=84 $ 2 units, vref at 2/3 of vdd
xgoodpull vdd ref_good vss sky130_fd_pr__res_high_po w=0.35 l=42 $ always good
xenload vss core_enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
.ends bias
