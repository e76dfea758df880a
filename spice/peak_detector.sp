* peak detector
.subckt peak_detector outp outn ct sel_check vset peak reference check cmp_ref ibias vdd vss

* bias mirror
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38 $ 10 uA in, 0.5 uA a finger
xmf peak ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ 1 uA for both followers
xmr reference ibias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 nf=7 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ 3.5 uA, seven times the mean follower density
xmc check ibias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 nf=7 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ as xmr
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ 2 uA amplifier tail

* peak followers and hold capacitor
xff vdd outp peak vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near weak inversion at the crest, a few fF on the tank
xfn vdd outn peak vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xff
xch peak vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 12 MHz pole with 1 uA

* replica followers
* The followers conduct only near the crests, so they need more Vgs than a DC-fed device
* at their mean current. The replicas are the same device at seven times the followers'
* mean density to match it. Weak-inversion theory asks for eight, but the crest current
* reaches moderate inversion here, and seven centres the error from -40 to 125 C.
xrr vdd gref reference vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xff
xrc vdd gchk check vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xff
xcr reference vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ same kickback load as peak
xcc check vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ same kickback load as peak

* set half-amplitude above ct
* The shift is (2/9)*vdd, which is 0.4 V at 1.8 V. The amplifier below forces
* vdiv = (5/9)*vdd across 25 units, and a copy of that current flows into ct through
* 10 units. All resistors are one unit, so the ratios hold over temperature and process.
* The set amplitude moves with vdd, because no supply-independent reference reaches
* this block.
xrd1 vdd dt1 vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40k units, 5/9 of vdd
xrd2 dt1 dt2 vss sky130_fd_pr__res_high_po w=0.35 l=42
xrd3 dt2 dt3 vss sky130_fd_pr__res_high_po w=0.35 l=42
xrd4 dt3 vdiv vss sky130_fd_pr__res_high_po w=0.35 l=42
xrd5 vdiv db1 vss sky130_fd_pr__res_high_po w=0.35 l=42
xrd6 db1 db2 vss sky130_fd_pr__res_high_po w=0.35 l=42
xrd7 db2 db3 vss sky130_fd_pr__res_high_po w=0.35 l=42
xrd8 db3 db4 vss sky130_fd_pr__res_high_po w=0.35 l=42
xrd9 db4 vss vss sky130_fd_pr__res_high_po w=0.35 l=42

* hold vdiv across the sense string
xo1 oa vdiv tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1 uA, weak inversion
xo2 ob sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xo1
xo3 oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xo4 ob ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xcm oa cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF Miller compensation
xrz cz sense vss sky130_fd_pr__res_high_po w=1 l=120 $ 40k zero, settles a vdd step in 100 ns
xps sense oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 uA into the sense string
xpt gref oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy into the tap string
xrs1 sense s1 vss sky130_fd_pr__res_high_po w=1 l=60 $ 20k units
xrs2 s1 s2 vss sky130_fd_pr__res_high_po w=1 l=60
xrs3 s2 s3 vss sky130_fd_pr__res_high_po w=1 l=60
xrs4 s3 s4 vss sky130_fd_pr__res_high_po w=1 l=60
xrs5 s4 s5 vss sky130_fd_pr__res_high_po w=1 l=60
xrs6 s5 s6 vss sky130_fd_pr__res_high_po w=1 l=60
xrs7 s6 s7 vss sky130_fd_pr__res_high_po w=1 l=60
xrs8 s7 s8 vss sky130_fd_pr__res_high_po w=1 l=60
xrs9 s8 s9 vss sky130_fd_pr__res_high_po w=1 l=60
xrs10 s9 s10 vss sky130_fd_pr__res_high_po w=1 l=60
xrs11 s10 s11 vss sky130_fd_pr__res_high_po w=1 l=60
xrs12 s11 s12 vss sky130_fd_pr__res_high_po w=1 l=60
xrs13 s12 s13 vss sky130_fd_pr__res_high_po w=1 l=60
xrs14 s13 s14 vss sky130_fd_pr__res_high_po w=1 l=60
xrs15 s14 s15 vss sky130_fd_pr__res_high_po w=1 l=60
xrs16 s15 s16 vss sky130_fd_pr__res_high_po w=1 l=60
xrs17 s16 s17 vss sky130_fd_pr__res_high_po w=1 l=60
xrs18 s17 s18 vss sky130_fd_pr__res_high_po w=1 l=60
xrs19 s18 s19 vss sky130_fd_pr__res_high_po w=1 l=60
xrs20 s19 s20 vss sky130_fd_pr__res_high_po w=1 l=60
xrs21 s20 s21 vss sky130_fd_pr__res_high_po w=1 l=60
xrs22 s21 s22 vss sky130_fd_pr__res_high_po w=1 l=60
xrs23 s22 s23 vss sky130_fd_pr__res_high_po w=1 l=60
xrs24 s23 s24 vss sky130_fd_pr__res_high_po w=1 l=60
xrs25 s24 vss vss sky130_fd_pr__res_high_po w=1 l=60
xrt1 gref gchk vss sky130_fd_pr__res_high_po w=1 l=60 $ 0.04 V at 2 uA
xrt2 gchk t1 vss sky130_fd_pr__res_high_po w=1 l=60 $ 0.36 V at 2 uA
xrt3 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=60
xrt4 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=60
xrt5 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=60
xrt6 t4 t5 vss sky130_fd_pr__res_high_po w=1 l=60
xrt7 t5 t6 vss sky130_fd_pr__res_high_po w=1 l=60
xrt8 t6 t7 vss sky130_fd_pr__res_high_po w=1 l=60
xrt9 t7 t8 vss sky130_fd_pr__res_high_po w=1 l=60
xrt10 t8 ct vss sky130_fd_pr__res_high_po w=1 l=60
xcg gref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters ct ripple, 40 ns
xck gchk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters ct ripple, 40 ns

* comparator reference select
xsn selb sel_check vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xsp selb sel_check vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xgrn reference selb cmp_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the 0.5 V levels
xgrp reference sel_check cmp_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ completes the gate
xgcn check sel_check cmp_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the 0.5 V levels
xgcp check selb cmp_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ completes the gate

* wire estimates
cw_gref gref vss 3f
cw_gchk gchk vss 3f
cw_sense sense vss 5f
cw_oa oa vss 2f
xvsetload vss vset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ interim gate load, vset not used yet
.ends peak_detector
