* amplitude loop amplifier
.subckt amplitude_amp peak reference enable fixed_bias core_bias ibias vdd vss

* bias mirror
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38 $ 10 uA in, 0.5 uA a finger
xmp pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9 $ 4 uA for the PMOS diode
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 uA, low overdrive for headroom

* input select
xen enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xep enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xspn np enable peak vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only, size is not critical
xspp np enb peak vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
xsfn np enb fixed_bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
xsfp np enable fixed_bias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
xsrn nm enable reference vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
xsrp nm enb reference vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
xscn nm enb core_bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
xscp nm enable core_bias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only

* first stage
* One tail feeds both sources through equal resistors, so a tail mismatch is common to
* both sides. The resistors bring the transconductance down to about 5 uS.
xt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 uA, a copy of xpd
xrm tail sm vss sky130_fd_pr__res_high_po w=0.69 l=265 $ 127k, wide for matching
xrp tail sp vss sky130_fd_pr__res_high_po w=0.69 l=265 $ 127k
xsw sm enable sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 to 0.4 MOhm, bridges the sources while enable is low
xim od nmg sm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ low threshold for inputs down to 0.3 V, area for offset
xip o1 npg sp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as xim
xld od od vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror load, 2 uA, area for matching
xlo o1 od vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror load

* hand-over transient
* At the hand-over both inputs drop by about 0.4 V, and the charge that the sources and
* the tail shed reaches o1 before the mirror can answer. The gate resistors slow the
* input edge and the two capacitors return the tail's share to od and o1 alike, which
* holds the core's tail step at the hand-over to tens of microamps.
xrgm nm nmg vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, a few ns on the pair's gate
xrgp np npg vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
xcd od tail sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
xco o1 tail sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, as xcd

* second stage
* The loop's plant is about 1.5 V/V at tt, the product of the tail's 18 mS at 3.8 mA,
* (2/pi)*330 ohm and the detector's 0.39 V per volt of differential amplitude.
* With about 5 uS into 1.47 pF the amplifier bench's stand-in loop crosses over at 1.5 MHz
* with 73 degrees of margin (0.96 MHz at ss_hot and 2.3 MHz with 66 degrees at ff_cold).
* The detector's hold pole near 12 MHz and the tank envelope near 180 MHz lie well above.
xn2 core_bias o1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 10 uA within 30 mV of the loads' gate voltage
xp2 core_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 10 uA
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF Miller, sets the loop near 1 MHz
xrz cz core_bias vss sky130_fd_pr__res_high_po w=1 l=30 $ 10k moves the Miller zero into the left half plane

* start and hand-over
* While enable is low, xtie ties core_bias to fixed_bias and xhold holds o1 at a replica
* of its own level, where xn2 sinks what xp2 sources. The follower therefore neither
* drives nor fights core_bias, which falls with fixed_bias as soon as the replica sink
* turns on. With the follower in charge the tail took 92 to 105 reference cycles at
* ss_hot to come within 2% of the search current, since o1's Miller charge had to come
* through the 4 uA first stage. The tie is far below the replica's 1/gm of 6 to 7 kOhm,
* which is safe only because the follower is held: its offset then drives no current
* through the tie. Both open at the hand-over, where o1 already sits at the level that
* the loop starts from.
xtie core_bias enb fixed_bias vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ under 1 kOhm, so fixed_bias's own settling sets the start
xhold o1 enb o1r vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.5 kOhm

* charge cancellation
* Each switch's channel and overlap charge would step core_bias by about 18 mV at the
* hand-over (250 uA of tail in the stand-in bench). Half-size dummies on both sides of
* xtie and on o1, turned on by enable as the switches turn off, take that charge back.
xtiec core_bias enable core_bias vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xtie
xtief fixed_bias enable fixed_bias vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xtie
xholdd o1 enable o1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xhold

* replica of the output stage for xhold
xp2r o1r pbias vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=80 ad=46.4 as=47.56 pd=343.2 ps=347.5 $ eight copies of xp2
xn2r o1r o1r vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=40 ad=11.6 as=11.89 pd=103.2 ps=105.8 $ eight copies of xn2, stiff enough for the Miller charge

* wire estimates
cw_np np vss 3f
cw_nm nm vss 3f
cw_o1 o1 vss 2f
cw_od od vss 2f
cw_tail tail vss 3f
cw_pbias pbias vss 3f
cw_o1r o1r vss 3f
.ends amplitude_amp
