* loop filter
.subckt loop_filter vctrl vtune clamp vmid vdd vss

* zero resistor R1, 3.9 kOhm
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=15.70 $ 3.9 kOhm with the 221 Ohm head at tt

* integrating capacitor C1, 68 pF in four plates
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05 $ each 17 pF after the 0.15 um dw
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05 $ each 17 pF after the 0.15 um dw
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05 $ each 17 pF after the 0.15 um dw
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05 $ each 17 pF after the 0.15 um dw

* ripple capacitor C2, 0.6 pF
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 0.6 pF after the 0.15 um dw

* series resistor R3 to the varactor's control node, 500 Ohm
xr3 vctrl vtune vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 Ohm with the 115 Ohm head at tt

* clamp gate drive
xclampn clampb clamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate drive only
xclampp clampb clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate drive only

* clamp transmission gate to vmid
xtgn vctrl clamp vmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ under 1 kOhm in parallel at vmid, body effect included
xtgp vctrl clampb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low threshold so the PMOS half still conducts at vmid and 1.71 V

cw_vctrl vctrl vss 5f $ wire estimate
cw_zero zero vss 10f $ wire estimate
.ends loop_filter
