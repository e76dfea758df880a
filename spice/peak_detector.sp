* peak detector
.subckt peak_detector outp outn ct sel_check vset peak reference check cmp_ref ibias vdd vss

* bias mirrors
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38 $ 10 uA in, 0.5 uA a finger
xmf peak ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ 1 uA shared by the crest followers
xmr reference ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ 2 uA, four times a follower's mean density
xmc check ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ as xmr
xmh shift ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=6 ad=0.435 as=0.58 pd=4.74 ps=6.32 $ 3 uA, six times a trough diode's mean density
xmp pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ 2 uA for the PMOS diode
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 0.5 uA a finger
xpg trough pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ 1 uA shared by the trough diodes
xpa1 s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ 0.5 uA tail, long for matching
xpa2 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ matches xpa1
xpl pg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=20.64 ps=26.14 $ 4 uA second-stage load

* crest followers
* Both tank sides charge peak at their crests, so peak holds the common mode at the crest
* plus half the differential amplitude, less the followers' gate-source voltage.
xff vdd outp peak vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ 4 um fingers as in the first cut, wide for weak inversion and matching
xfn vdd outn peak vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ matches xff
xch peak vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF hold, also the comparator's kickback load

* trough diodes
* The trough of one side falls at the crest of the other, at the same common mode, so the
* difference between peak and trough is immune to the tank's common-mode second harmonic.
xtp trough trough outp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ matches xff
xtn trough trough outn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ matches xff
xct trough vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF hold

* trough replica
xrt vdd trough shift vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ matches xff

* shift string
* 28 units and a 1k trim at vset over 15 units give 0.751 V, 49 mV short of twice vset. The
* replicas run at the densities where the conduction-angle offset and their own deficit change
* alike with temperature, and the 49 mV takes the constant remainder. The check tap, 3 units
* down, is a tenth of twice vset.
xs1 gref t1 vss sky130_fd_pr__res_high_po w=1 l=19.4 $ 6.67k units
xs2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs3 t2 gchk vss sky130_fd_pr__res_high_po w=1 l=19.4
xs4 gchk t4 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs5 t4 t5 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs6 t5 t6 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs7 t6 t7 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs8 t7 t8 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs9 t8 t9 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs10 t9 t10 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs11 t10 t11 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs12 t11 t12 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs13 t12 t13 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs14 t13 t14 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs15 t14 t15 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs16 t15 t16 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs17 t16 t17 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs18 t17 t18 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs19 t18 t19 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs20 t19 t20 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs21 t20 t21 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs22 t21 t22 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs23 t22 t23 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs24 t23 t24 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs25 t24 t25 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs26 t25 t26 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs27 t26 t27 vss sky130_fd_pr__res_high_po w=1 l=19.4
xs28 t27 tn vss sky130_fd_pr__res_high_po w=1 l=19.4
xstrim tn shift vss sky130_fd_pr__res_high_po w=1 l=2 $ 1k, centres the tank runs over the corners

* reference and check replicas
xrr vdd gref reference vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ matches xff
xrc vdd gchk check vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ matches xff

* vset across the sense string
xai1 d1 vset s1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ low threshold for 0.4 V inputs, area for offset
xai2 oa sense s2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ matches xai1
xrd s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 93k joins the split tails, lowers the first stage's gm
xal1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror load, long for matching
xal2 oa d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xal1
xdrv pg oa vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4 uA at the loads' density, so oa sits at d1
xcm oa cz sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF Miller, crossover near 1 MHz
xrz cz pg vss sky130_fd_pr__res_high_po w=1 l=60 $ 20k zero
xps sdrain pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ 4 uA, strong inversion for matching
xpt gref pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ copy into the shift string
xpc sret pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ copy for the string's return
* The drain resistor holds xps near the level of gref, so the copies see the same Vds.
xsd sdrain sense vss sky130_fd_pr__res_high_po w=1 l=560 $ 180k
xn1 sense n1 vss sky130_fd_pr__res_high_po w=1 l=19.4 $ 6.67k units, 4 uA at 0.4 V
xn2 n1 n2 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn3 n2 n3 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn4 n3 n4 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn5 n4 n5 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn6 n5 n6 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn7 n6 n7 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn8 n7 n8 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn9 n8 n9 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn10 n9 n10 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn11 n10 n11 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn12 n11 n12 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn13 n12 n13 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn14 n13 n14 vss sky130_fd_pr__res_high_po w=1 l=19.4
xn15 n14 vss vss sky130_fd_pr__res_high_po w=1 l=19.4

* string current return
* The shift string's current comes back through its own copy, so the trough replica
* carries exactly its 3 uA whatever the resistor corner.
xnd sret sret vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low overdrive, shift sits near 0.3 V
xns shift sret vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xnd

* comparator reference select
xsn selb sel_check vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xsp selb sel_check vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xgrn reference selb cmp_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ about 1 kOhm to the tap's capacitor
xgrp reference sel_check cmp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ completes the gate
xgcn check sel_check cmp_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ as xgrn
xgcp check selb cmp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ completes the gate
* The comparator's clock edge kicks both inputs. The capacitor matches the hold capacitor at
* the peak input, so the kick is common to both while the latch resolves. The taps carry no
* capacitor of their own, so that the selected one slews at 4 mV/ns on its 2 uA sink.
xcsel cmp_ref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* wire estimates
cw_trough trough vss 3f
cw_shift shift vss 5f
cw_gref gref vss 3f
cw_gchk gchk vss 3f
cw_reference reference vss 5f
cw_check check vss 5f
cw_sense sense vss 5f
cw_sdrain sdrain vss 3f
cw_oa oa vss 2f
cw_pg pg vss 5f
cw_sret sret vss 2f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
.ends peak_detector
