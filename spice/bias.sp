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

* quiet gate for the core and cell sinks
* The replicas mirror these sinks 100 and 10 times into the tank's tails, and the tail's noise
* reaches the varactor through the tank's common mode. The beta multiplier's noise at vbn is
* therefore filtered at 160 kHz before the two sinks; the gate draws no current, so vbnq holds vbn.
xqfr vbn vbnq vss sky130_fd_pr__res_high_po w=0.35 l=321.4 $ 300 kOhm
xqfc vbnq vss sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6 $ 3.3 pF, 1 us, settled well within the bias wait

* core tail replica 28 uA, sunk, off while core_enable is low
xfixsrc fixs vbnq vss vss sky130_fd_pr__nfet_01v8 w=13.58 l=1 nf=7 ad=2.25 as=2.25 pd=17.84 ps=17.84 $ 1.4 units, trimmed for the Vds offset from the diode
xfixcas fixed_bias vbnce fixs vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ cascode, node near 0.7 V

* Gm cell replica 60 uA, sunk, off while core_enable is low
xcelsrc cels vbnq vss vss sky130_fd_pr__nfet_01v8 w=29.19 l=1 nf=15 ad=4.515 as=4.515 pd=35.78 ps=35.78 $ three units, trimmed for the Vds offset from the diode
xcelcas cell_bias vbnce cels vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ cascode, node near 0.7 V

* core enable gates the sinks' cascodes
* The switch sits on the cascode gate, where it carries no current, so the sinks need no trim for it.
xenbn core_enb core_enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate drive only
xenbp core_enb core_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only
xentgn vbnce core_enable vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a gate voltage only
xentgp vbnce core_enb vbnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a gate voltage only
xenoff vbnce core_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascodes off
cw_vbnce vbnce vss 5f $ wire estimate

* bandgap core, current mode
* Q2 is eight repeated instances. R1 carries the PTAT part and R2 the Vbe part, so the
* branch current is Vbe/R2 + Vt ln(8)/R1 and each output is a resistor ratio times it.
xbgpd bgg bgg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ mirror master, 6 uA with 0.16 V overdrive
xbgpa bga bgg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to the master
xbgpb bgb bgg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to the master
xq1 vss vss bga sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
xq2a vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units
xq2b vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xbgr1 bgb bge vss sky130_fd_pr__res_high_po w=0.69 l=41.85 $ 20.3 kOhm, 2.7 uA PTAT
xbgr2a bga vss vss sky130_fd_pr__res_high_po w=0.69 l=431.37 $ 204 kOhm, ratio to R1 cancels Vbe's slope
xbgr2b bgb vss vss sky130_fd_pr__res_high_po w=0.69 l=431.37 $ matched to R2a
cw_bga bga vss 5f $ wire estimate
cw_bgb bgb vss 5f $ wire estimate
cw_bge bge vss 5f $ wire estimate
cw_bgg bgg vss 10f $ wire estimate

* bandgap amplifier
* PMOS inputs because bga and bgb fall to about 0.5 V at 125 C. The second stage sinks the
* mirror master's current, so the first stage's output sits one NMOS Vgs above ground at every supply.
* The tail is a branch current and not the beta multiplier's, because the latter doubles from
* -40 to 125 C and the two load drains would part, which cost 1.9% of vmid at ff 125 C.
xbgat bgt bgg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ a branch current, so the load's density follows the second stage's over temperature
xbgai1 bgd bga bgt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long for offset, weak inversion
xbgai2 bgo bgb bgt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched pair
xbgal1 bgd bgd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xbgal2 bgo bgd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xbgcs bgg bgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load at twice its current, so bgo sits near bgd
xbgcc bgo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF dominant pole
cw_bgo bgo vss 5f $ wire estimate
cw_bgt bgt vss 5f $ wire estimate

* bandgap start-up
* The kick charges the amplifier's output node, not the mirror gate, because that node
* otherwise slews from ground on the amplifier's small differential current.
xbgsen bgon bgg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ half the branch current
xbgsnk bgon vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ beta multiplier copy at the diode's length, which the sense copy beats once the core runs
xbgkick bgo bgon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges bgo while the branch current is low
cw_bgon bgon vss 5f $ wire estimate

* reference string
* The string is fed from the top, so each tap is the string current times the resistance below it.
* vbias_var - vmid = vmid * Rvar / (Rset + Rref + Rmid). To change the offset, scale xstrvar's
* resistance (0.41 kOhm head plus 471 Ohm per um of length) by the new offset over 0.3 V. The taps below it do not move.
xbgps tvar bgg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ eight masters, 46 uA, so the taps charge their filters within a microsecond; 0.45 V headroom at 1.71 V
xstrset tset vss vss sky130_fd_pr__res_high_po w=0.69 l=16.77 $ vset 0.4 V
xstrref tref tset vss sky130_fd_pr__res_high_po w=0.69 l=14.53 $ vref 0.75 V
xstrmid tmid tref vss sky130_fd_pr__res_high_po w=0.69 l=3.36 $ vmid 0.85 V
xstrvar tvar tmid vss sky130_fd_pr__res_high_po w=0.69 l=12.36 $ vbias_var 0.3 V above vmid, where the tuning rows hold at every corner
cw_tvar tvar vss 5f $ wire estimate

* output filters, two poles near 100 kHz
* The second stage is ten times the first's impedance, so it barely loads the first and the
* two poles stay close, which settles fastest for a given rejection at 1 MHz.
xfsetr1 tset fset vss sky130_fd_pr__res_high_po w=0.35 l=63.45 $ 60 kOhm
xfsetc1 fset vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF
xfsetr2 fset vset vss sky130_fd_pr__res_high_po w=0.35 l=643.33 $ 600 kOhm
xfsetc2 vset vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
xfrefr1 tref fref vss sky130_fd_pr__res_high_po w=0.35 l=63.45 $ 60 kOhm
xfrefc1 fref vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF
xfrefr2 fref vref vss sky130_fd_pr__res_high_po w=0.35 l=643.33 $ 600 kOhm
xfrefc2 vref vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
xfmidr1 tmid fmid vss sky130_fd_pr__res_high_po w=0.35 l=63.45 $ 60 kOhm
xfmidc1 fmid vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF
xfmidr2 fmid vmid vss sky130_fd_pr__res_high_po w=0.35 l=643.33 $ 600 kOhm
xfmidc2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
xfvarr1 tvar fvar vss sky130_fd_pr__res_high_po w=0.35 l=63.45 $ 60 kOhm
xfvarc1 fvar vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF
xfvarr2 fvar vbias_var vss sky130_fd_pr__res_high_po w=0.35 l=643.33 $ 600 kOhm
xfvarc2 vbias_var vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF

* reference good
* vmid is compared with 0.42 vdd, which does not depend on the bandgap: 0.79 V at 1.89 V
* lies below vmid, and 0.72 V at 1.71 V lies above 80% of it.
xthrtop vdd thr vss sky130_fd_pr__res_high_po w=0.35 l=372.72 $ 348 kOhm
xthrbot thr vss vss sky130_fd_pr__res_high_po w=0.35 l=269.63 $ 252 kOhm, 3 uA
xgdt gdt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
xgdi1 gdd vmid gdt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vmid on the non-inverting side
xgdi2 gdo thr gdt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
xgdl1 gdd gdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xgdl2 gdo gdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, holds gdo low while the tail is off
xgdinp gdob gdo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar current near the trip point
xgdinn gdob gdo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar current near the trip point
xgdoutp ref_good gdob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic output
xgdoutn ref_good gdob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic output
cw_gdo gdo vss 5f $ wire estimate
cw_thr thr vss 5f $ wire estimate

* clamp buffer
* The output device carries six times the load's current at the same density, so the two
* stage-one drains sit at one level and the buffer has no systematic offset.
xcbt cbt vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 40 uA tail, sets the slew of the output gate
xcbi1 cbd vmid_clamp cbt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low threshold leaves the tail room at 0.85 V
xcbi2 cbo vmid cbt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched pair
xcbl1 cbd cbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror load
xcbl2 cbo cbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror load
xcbout vmid_clamp cbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 120 uA, sources the clamp's charge with its gate pulled down
xcbsk vmid_clamp vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ 120 uA sink
xcbrz cbo cbz vss sky130_fd_pr__res_high_po w=1.41 l=1.85 $ 0.7 kOhm, puts the Miller zero in the left half plane
xcbcc cbz vmid_clamp sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8 $ 6 pF Miller
xcbdec vmid_clamp vss sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5 $ 30 pF takes the filter's first charge when the clamp closes
cw_cbo cbo vss 5f $ wire estimate

* pump current, vmid across a resistor of R1's type
* The pump current is the bandgap's vmid over res_high_po, not the beta multiplier's, so that
* Icp times R1 holds over the resistor corners.
xcptail cpt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
xcpin1 cpx cpr cpt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input on the resistor node
xcpin2 cpg vmid cpt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input on vmid
xcpld1 cpx cpx vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xcpld2 cpg cpx vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xcppass cpr cpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 15.5 uA pass device, Vsd matches the output's
xcpres cpr vss vss sky130_fd_pr__res_high_po w=1.41 l=236.55 $ 54.8 kOhm, 15.5 uA from vmid, for 186 uA at code 1
xcpcomp cpg vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF dominant pole
xcpout ibias_cp cpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 15.5 uA out, no cascode so its Vsd matches the pass device
cw_cpr cpr vss 5f $ wire estimate
.ends bias
