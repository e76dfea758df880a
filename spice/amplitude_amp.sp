* amplitude loop amplifier
.subckt amplitude_amp peak reference enable fixed_bias core_bias ibias vdd vss

* bias mirror
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38 $ 10 uA in, 0.5 uA a finger
xmp pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9 $ 4 uA for the PMOS diode
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 uA, low overdrive for headroom

* input select
* While enable is low the pair compares fixed_bias with core_bias, so the amplifier
* holds core_bias at fixed_bias and the hand-over to the loop starts from that level.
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
* The tails are split and the sources joined through 400k, which brings the
* transconductance down to about 3 uS with no DC drop, so that the Miller
* capacitor stays small.
xtm sm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 uA tail
xtp sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 uA tail
xim od nm sm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low threshold for inputs down to 0.3 V
xip o1 np sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xim
xrg1 sm dg1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k of the degeneration
xrg2 dg1 dg2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
xrg3 dg2 dg3 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
xrg4 dg3 sp vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
xld od od vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 2 uA
xlo o1 od vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load

* second stage
* The loop's plant is about 1.5 V/V at tt, the product of the tail's 18 mS at 3.8 mA,
* (2/pi)*330 ohm and the detector's 0.39 V per volt of differential amplitude.
* With 3 uS into 0.8 pF the loop crosses over at 0.96 MHz with 86 degrees of margin
* (0.61 MHz at ss_hot and 1.45 MHz at ff_cold, 83 degrees or more). The detector's
* hold pole near 12 MHz and the tank envelope near 180 MHz lie well above.
xn2 core_bias o1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five loads, so no systematic offset at 10 uA
xp2 core_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 10 uA
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF Miller, sets the loop near 1 MHz
xrz cz core_bias vss sky130_fd_pr__res_high_po w=1 l=30 $ 10k moves the Miller zero into the left half plane

* wire estimates
cw_np np vss 3f
cw_nm nm vss 3f
cw_o1 o1 vss 2f
cw_pbias pbias vss 3f
.ends amplitude_amp
