* CML divide-by-two, quadrature outputs
.subckt div2_cml inp inn i_p i_n q_p q_n ibias vdd vss

* sink the bias current
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 uA at Vgs about 0.8 V

* couple the clock from the tank
xcc_p inp ck_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 145 fF, five times the clock gates
xcc_n inn ck_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 145 fF, five times the clock gates
xrb_p vclk ck_p vss sky130_fd_pr__res_high_po w=0.5 l=28.86 $ 20 kohm, corner near 50 MHz
xrb_n vclk ck_n vss sky130_fd_pr__res_high_po w=0.5 l=28.86 $ 20 kohm, corner near 50 MHz
cw_ck_p ck_p vss 2f $ wire estimate
cw_ck_n ck_n vss 2f $ wire estimate

* bias the clock gates
* The gates sit at 1.2 V, not 1.0 V, so that the tails keep about 0.2 V at the clock crossing with this kit's thresholds.
xrtop vdd vclk vss sky130_fd_pr__res_high_po w=0.5 l=16.9 $ 12 kohm, 50 uA divider
xrbot vclk vss vss sky130_fd_pr__res_high_po w=0.5 l=34.85 $ 24 kohm, sets 1.2 V at 1.8 V
xcdec vclk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds the bias against clock feedthrough

* track in the master while ck_p is high
xmtail_m tail_m ibias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 1.0 mA, ten times the reference
xmck_mt com_mt ck_p tail_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.5 mA at Vgs 0.9 V, leaves 0.2 V on the tail
xmck_mh com_mh ck_n tail_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.5 mA at Vgs 0.9 V, leaves 0.2 V on the tail
xmtr_m1 i_n q_n com_mt vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ switches 1 mA with the slave's 0.4 V swing
xmtr_m2 i_p q_p com_mt vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ switches 1 mA with the slave's 0.4 V swing
xmlt_m1 i_n i_p com_mh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ loop gain gm*R about 2
xmlt_m2 i_p i_n com_mh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ loop gain gm*R about 2
xrl_m1 vdd i_p vss sky130_fd_pr__res_high_po w=2 l=1.53 $ 450 ohm, about 0.4 V swing at 1 mA
xrl_m2 vdd i_n vss sky130_fd_pr__res_high_po w=2 l=1.53 $ 450 ohm, about 0.4 V swing at 1 mA
cw_tail_m tail_m vss 2f $ wire estimate

* track in the slave while ck_n is high
xmtail_s tail_s ibias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 1.0 mA, ten times the reference
xmck_st com_st ck_n tail_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.5 mA at Vgs 0.9 V, leaves 0.2 V on the tail
xmck_sh com_sh ck_p tail_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.5 mA at Vgs 0.9 V, leaves 0.2 V on the tail
xmtr_s1 q_n i_p com_st vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ switches 1 mA with the master's 0.4 V swing
xmtr_s2 q_p i_n com_st vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ switches 1 mA with the master's 0.4 V swing
xmlt_s1 q_n q_p com_sh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ loop gain gm*R about 2
xmlt_s2 q_p q_n com_sh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ loop gain gm*R about 2
xrl_s1 vdd q_p vss sky130_fd_pr__res_high_po w=2 l=1.53 $ 450 ohm, about 0.4 V swing at 1 mA
xrl_s2 vdd q_n vss sky130_fd_pr__res_high_po w=2 l=1.53 $ 450 ohm, about 0.4 V swing at 1 mA
cw_tail_s tail_s vss 2f $ wire estimate

* load the output wires
cw_i_p i_p vss 5f $ wire estimate
cw_i_n i_n vss 5f $ wire estimate
cw_q_p q_p vss 5f $ wire estimate
cw_q_n q_n vss 5f $ wire estimate
.ends div2_cml
