* CML to CMOS clock converter
.subckt cml_to_cmos inp inn outp outn vdd vss

* set the reference current
xrref vdd nref vss sky130_fd_pr__res_high_po w=0.5 l=18.4 $ 13 kohm, about 70 uA
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 uA at Vgs about 0.85 V

* amplify with resistor loads
xmtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 280 uA, four times the reference
xmin_p da inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Vgs 0.85 V at balance, keeps the tail saturated at the 1.6 V input level
xmin_n db inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Vgs 0.85 V at balance, keeps the tail saturated at the 1.6 V input level
xrl_a vdd da vss sky130_fd_pr__res_high_po w=1 l=8.98 $ 3.3 kohm, 0.9 V swing at 280 uA
xrl_b vdd db vss sky130_fd_pr__res_high_po w=1 l=8.98 $ 3.3 kohm, 0.9 V swing at 280 uA
cw_da da vss 1f $ wire estimate
cw_db db vss 1f $ wire estimate

* couple into self-biased inverters
* The first inverters are AC-coupled and biased at their own trip points, so the duty cycle does not depend on the amplifier's output level.
xcc_a da ga sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, ten times the inverter gate
xcc_b db gb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, ten times the inverter gate
xrf_a a1 ga vss sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50 kohm, holds ga at the trip point, corner near 60 MHz
xrf_b b1 gb vss sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50 kohm, holds gb at the trip point, corner near 60 MHz

* buffer to outp
xminv_a1n a1 ga vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased first stage
xminv_a1p a1 ga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-biased first stage
xminv_a2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fan-out of 2.5
xminv_a2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out of 2.5
xminv_a3n outp a2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives 100 fF in about 40 ps
xminv_a3p outp a2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ drives 100 fF in about 40 ps

* buffer to outn
xminv_b1n b1 gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased first stage
xminv_b1p b1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-biased first stage
xminv_b2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fan-out of 2.5
xminv_b2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out of 2.5
xminv_b3n outn b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives 100 fF in about 40 ps
xminv_b3p outn b2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ drives 100 fF in about 40 ps

* hold a2 and b2 complementary
xmkp_abn b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a sixth of the second stage
xmkp_abp b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, a sixth of the second stage
xmkp_ban a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a sixth of the second stage
xmkp_bap a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, a sixth of the second stage

* load the output wires
cw_outp outp vss 5f $ wire estimate
cw_outn outn vss 5f $ wire estimate
.ends cml_to_cmos
