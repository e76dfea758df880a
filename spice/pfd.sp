* phase-frequency detector
.subckt pfd ref_in fdiv up upb dn dnb wide wide_clear vdd vss

* input buffers
xm1 refb ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gate, 0.1 mA budget
xm2 refb ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm3 rclk refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm4 rclk refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, 0.1 mA budget
xm5 fdivb fdiv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gate, 0.1 mA budget
xm6 fdivb fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm7 vclk fdivb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm8 vclk fdivb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, 0.1 mA budget

* reference flip-flop, D tied high
xm9 rn1_s0 rn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm10 rn1 rn4 rn1_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm11 rn1 rn4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm12 rn1 rn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm13 rn2_s0 rclk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm14 rn2_s1 clrn rn2_s0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm15 rn2 rn1 rn2_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm16 rn2 rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm17 rn2 clrn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls rn2 up on clear, on the reset's critical path
xm18 rn2 rclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm19 rn3_s0 rn4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm20 rn3_s1 rclk rn3_s0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm21 rn3 rn2 rn3_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm22 rn3 rn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm23 rn3 rclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm24 rn3 rn4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm25 rn4_s0 clrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm26 rn4 rn3 rn4_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm27 rn4 rn3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm28 rn4 clrn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm29 rq_s0 rqb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reset path, sized for the overlap
xm30 rq rn2 rq_s0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reset path, sized for the overlap
xm31 rq rn2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset path, sized for the overlap
xm32 rq rqb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset path, sized for the overlap
xm33 rqb_s0 clrn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset path, sized for the overlap
xm34 rqb_s1 rn3 rqb_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset path, sized for the overlap
xm35 rqb rq rqb_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset path, sized for the overlap
xm36 rqb rq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path, sized for the overlap
xm37 rqb rn3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path, sized for the overlap
xm38 rqb clrn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset path, sized for the overlap

* feedback flip-flop, D tied high
xm39 vn1_s0 vn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm40 vn1 vn4 vn1_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm41 vn1 vn4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm42 vn1 vn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm43 vn2_s0 vclk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm44 vn2_s1 clrn vn2_s0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm45 vn2 vn1 vn2_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm46 vn2 vn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm47 vn2 clrn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls vn2 up on clear, on the reset's critical path
xm48 vn2 vclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm49 vn3_s0 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm50 vn3_s1 vclk vn3_s0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm51 vn3 vn2 vn3_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate, 0.1 mA budget
xm52 vn3 vn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm53 vn3 vclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm54 vn3 vn4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm55 vn4_s0 clrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm56 vn4 vn3 vn4_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm57 vn4 vn3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm58 vn4 clrn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm59 vq_s0 vqb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reset path, sized for the overlap
xm60 vq vn2 vq_s0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reset path, sized for the overlap
xm61 vq vn2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset path, sized for the overlap
xm62 vq vqb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset path, sized for the overlap
xm63 vqb_s0 clrn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset path, sized for the overlap
xm64 vqb_s1 vn3 vqb_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset path, sized for the overlap
xm65 vqb vq vqb_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset path, sized for the overlap
xm66 vqb vq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path, sized for the overlap
xm67 vqb vn3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path, sized for the overlap
xm68 vqb clrn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset path, sized for the overlap

* reset
xm69 clrn_s0 vq vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wide stack, the falling clear edge sets the overlap
xm70 clrn rq clrn_s0 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wide stack, the falling clear edge sets the overlap
xm71 clrn rq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow, the clear's release has the rest of the cycle
xm72 clrn vq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow, the clear's release has the rest of the cycle

* up and upb, matched delay
xm73 upi rq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 18 um up driver
xm74 upi rq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 18 um up driver
xm75 upt vdd rq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate, as slow as the inverter
xm76 upt vss rq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate, as slow as the inverter
xm77 up upi vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ full swing on the dummy-side switch within a 100 ps pulse
xm78 up upi vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ full swing on the dummy-side switch within a 100 ps pulse
xm79 upb upt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the vctrl-side switch
xm80 upb upt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak pull-up keeps the vctrl-side switch on longer, sized with xm90 for a static offset near 17 ps at every corner
xm81 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossings
xm82 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossings
xm83 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossings
xm84 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossings

* dn and dnb, matched delay
xm85 dni vq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the dn driver, as xm73
xm86 dni vq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the dn driver, as xm74
xm87 dnt vdd vq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate, as slow as the inverter
xm88 dnt vss vq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate, as slow as the inverter
xm89 dn dni vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the vctrl-side switch, sized with xm79 and xm80 for the static offset
xm90 dn dni vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the vctrl-side switch, sized with xm79 and xm80 for the static offset
xm91 dnb dnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full swing on the dummy-side switch within a 100 ps pulse
xm92 dnb dnt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full swing on the dummy-side switch within a 100 ps pulse
xm93 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossings
xm94 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossings
xm95 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossings
xm96 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper aligns the crossings

* up pulse delayed for the 0.5 ns test
xm97 rd1 up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.55 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the delay
xm98 rd1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the delay
xm99 rd2 rd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.55 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the delay
xm100 rd2 rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the delay
xm101 rd3 rd2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.55 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the delay
xm102 rd3 rd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the delay
xm103 rd4 rd3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.55 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the delay
xm104 rd4 rd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the delay

* down pulse delayed for the 0.5 ns test
xm105 vd1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.55 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the delay
xm106 vd1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the delay
xm107 vd2 vd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.55 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the delay
xm108 vd2 vd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the delay
xm109 vd3 vd2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.55 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the delay
xm110 vd3 vd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the delay
xm111 vd4 vd3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.55 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the delay
xm112 vd4 vd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the delay

* wide pulse detect
xm113 setn up setn_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm114 setn_a rd4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm115 setn dn setn_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm116 setn_b vd4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm117 setn_c up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, 0.1 mA budget
xm118 setn_c rd4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, 0.1 mA budget
xm119 setn dn setn_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, 0.1 mA budget
xm120 setn vd4 setn_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, 0.1 mA budget

* sticky flag, set dominant
xm121 clrw_s0 setn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear passes only while no set is active
xm122 clrw wide_clear clrw_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear passes only while no set is active
xm123 clrw wide_clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear passes only while no set is active
xm124 clrw setn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear passes only while no set is active
xm125 wl_s0 wlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm126 wl setn wl_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm127 wl setn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm128 wl wlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm129 wlb_s0 wl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm130 wlb clrw wlb_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm131 wlb clrw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm132 wlb wl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm133 wide wlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 0.1 mA budget
xm134 wide wlb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, 0.1 mA budget

* wire estimates
cw_rclk rclk vss 3f $ wire estimate
cw_vclk vclk vss 3f $ wire estimate
cw_clrn clrn vss 3f $ wire estimate
cw_rq rq vss 3f $ wire estimate
cw_vq vq vss 3f $ wire estimate
.ends pfd
