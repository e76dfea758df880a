* Charge pump up and down currents over the control window, loop code, bias block current
vsup vdd 0 {vdd}
vcore vcore 0 {vcore}

* bias block, its other outputs loaded as in the product
xbias ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref ref_good
+ vdd vdd 0 bias
xload_div ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87
xload_det ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_amp ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_fix fixed_bias fixed_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xload_cel cell_bias cell_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
cload_clamp vmid_clamp 0 1p

* pump at code 1 (icp_code1 low, icp_code0 high), the code that the loop runs
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
ven enable 0 {vdd}
vcode1 code1 0 0
vcode0 code0 0 {vdd}
vc vctrl 0 0.85
xcp up upb dn dnb vctrl code1 code0 enable ibias_cp vdd 0 charge_pump

.control
set num_threads=1
op
let icp_bias_ua = abs(1e6*@m.xbias.xcpout.msky130_fd_pr__pfet_01v8_lvt[id])
print icp_bias_ua
* Every point of the sweep falls back on gmin stepping, so the window is swept in 50 mV steps. The
* worst mismatch lies at an end of the window at every corner.
echo "sweeping vctrl 0.45 to 1.25 V with up on"
dc vc 0.45 1.25 0.05
let iup = i(vc)
let vsupply = v(vdd)[0]
alter vup dc = 0
alter vupb dc = $&vsupply
alter vdn dc = $&vsupply
alter vdnb dc = 0
echo "sweeping vctrl 0.45 to 1.25 V with down on"
dc vc 0.45 1.25 0.05
let idn = -i(vc)
let iupv = dc1.iup
let mis = 200*(iupv - idn)/(iupv + idn)
let misabs = abs(mis)
let iup_ua_045 = iupv[0]*1e6
let iup_ua_085 = iupv[8]*1e6
let iup_ua_125 = iupv[16]*1e6
let idn_ua_045 = idn[0]*1e6
let idn_ua_085 = idn[8]*1e6
let idn_ua_125 = idn[16]*1e6
let mismatch_pct = vecmax(misabs)
print iup_ua_045 iup_ua_085 iup_ua_125 idn_ua_045 idn_ua_085 idn_ua_125 mismatch_pct
.endc
.end
