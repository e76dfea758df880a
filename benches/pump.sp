* Charge pump up and down currents over the control window, code 2
vsup vdd 0 {vdd}
iref vdd ibias 20u
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
ven enable 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 0
vc vctrl 0 0.85
xcp up upb dn dnb vctrl code1 code0 enable ibias vdd 0 charge_pump

.control
set num_threads=1
echo "sweeping vctrl 0.45 to 1.25 V with up on"
dc vc 0.45 1.25 0.01
let iup = i(vc)
let vsupply = v(vdd)[0]
alter vup dc = 0
alter vupb dc = $&vsupply
alter vdn dc = $&vsupply
alter vdnb dc = 0
echo "sweeping vctrl 0.45 to 1.25 V with down on"
dc vc 0.45 1.25 0.01
let idn = -i(vc)
let iupv = dc1.iup
let mis = 200*(iupv - idn)/(iupv + idn)
let misabs = abs(mis)
let iup_ua_045 = iupv[0]*1e6
let iup_ua_085 = iupv[40]*1e6
let iup_ua_125 = iupv[80]*1e6
let idn_ua_045 = idn[0]*1e6
let idn_ua_085 = idn[40]*1e6
let idn_ua_125 = idn[80]*1e6
let mismatch_pct = vecmax(misabs)
print iup_ua_045 iup_ua_085 iup_ua_125 idn_ua_045 idn_ua_085 idn_ua_125 mismatch_pct
.endc
.end
