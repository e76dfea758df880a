* Regulator: ripple rejection, dropout, loop margin and load step

* supply, with its ripple reaching the bias block as well as the regulator
vsup vdd 0 dc {vdd} ac 1
xbias ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref_bias
+ ref_good core_en vdd 0 bias
vcore_en core_en 0 {vdd}
xcp_load ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiv_load ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87
xdet_load ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cclamp vmid_clamp 0 1p

* regulator, with a break in its reference for the loop gain
vinj vref_bias vref dc 0 ac 0
xldo vdd vcore vref 0 ldo
vload vcore vcore_load 0
iextra vcore_load 0 dc 0

* oscillator core and coil at band 8, with the amplifier following fixed_bias
* The short across the tank holds the core at its DC operating point, so the load step
* needs no oscillation start-up, and the core's supply current is the same. The varactor is
* left out, because its model overflows in the operating point from this bench's guess,
* and its only path to vcore is through the tank, which the short holds.
xcoil outp outn ct 0 coil
xcore outp outn ct core_bias cell_bias fixed_bias gm3 gm2 gm1 gm0 vdd 0 0 0 vcore_load vdd 0 vco_core
rshort outp outn 10
xamp vset vset 0 fixed_bias core_bias ibias_amp vdd 0 amplitude_amp
vgm3 gm3 0 0
vgm2 gm2 0 0
vgm1 gm1 0 pwl(0 0 1u 0 1.0001u {vdd})
vgm0 gm0 0 {vdd}

* starting guess for the operating point, with the bank at band 8
.nodeset v(xcore.bank_p3)=0 v(xcore.bank_n3)=0 v(xcore.bank_p2)={vdd} v(xcore.bank_n2)={vdd}
.nodeset v(xcore.bank_p1)={vdd} v(xcore.bank_n1)={vdd} v(xcore.bank_p0)={vdd} v(xcore.bank_n0)={vdd}

.option method=trap rshunt=1e15
.control
set num_threads=1

* operating point with one cell on, the calibration's typical state
op
let vcore_v = v(vcore)
set vcore_nominal = "$&vcore_v"
let vdd_v = v(vdd)
set vsupply = "$&vdd_v"
let iload_ma = 1000*i(vload)
let vref_v = v(vref)
echo "vcore = $&vcore_v"
echo "vref = $&vref_v"
echo "load_ma = $&iload_ma"
let load_state_a = i(vload)
set load_state = "$&load_state_a"

* ripple on vdd at 1 MHz
ac lin 3 0.9meg 1.1meg
let psrr = -real(db(v(vcore))[1])
echo "psrr_db = $&psrr"
let vref_rip = real(db(v(vref))[1])
echo "vref_ripple_db = $&vref_rip"

* loop gain at the calibration's state, broken at the reference input
alter vsup ac = 0
alter vinj ac = 1
ac dec 20 10k 1g
let fbgain = v(xldo.fb)/v(vref)
let loop = fbgain/(1 - fbgain)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopph when loopdb=0 fall=1
let pm_mid = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_state_deg = $&pm_mid"
echo "ugf_mhz = $&ugf_mhz"
set pm_state = "$&pm_mid"

* load range set by a current load beside the core, which is off for the lightest load
* The kit's devices alone cannot be set to a given current without a search, which the
* varactor's operating point makes slow. The ideal current load has no output conductance,
* the hardest case for the loop, and the core's capacitance stays on vcore.
alter vinj ac = 0
let extra = 7.6e-3 - $load_state
set extra_state = "$&extra"
alter iextra dc = $&extra
op
let load_high_ma = 1000*i(vload)
echo "load_high_ma = $&load_high_ma"
alter vinj ac = 1
ac dec 20 10k 1g
let fbgain = v(xldo.fb)/v(vref)
let loop = fbgain/(1 - fbgain)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopph when loopdb=0 fall=1
let pm_high = 180 + phase
echo "pm_high_deg = $&pm_high"
set pm_high = "$&pm_high"

* dropout at the lowest supply with the highest current; the core draws less at 1.71 V,
* so the current load is set again for 7.6 mA in all
alter vinj ac = 0
alter vsup dc = 1.71
op
let extra_drop = $extra_state + 7.6e-3 - i(vload)
alter iextra dc = $&extra_drop
op
let vcore_drop = v(vcore)
let load_drop_ma = 1000*i(vload)
echo "load_dropout_ma = $&load_drop_ma"
let drop = 1000*($vcore_nominal - vcore_drop)
echo "dropout_mv = $&drop"
alter vsup dc = $vsupply

* lightest load
alter vinj ac = 0
alter vcore_en dc = 0
alter iextra dc = 1.5e-3
op
let vcore_light = v(vcore)
let load_low_ma = 1000*i(vload)
echo "load_low_ma = $&load_low_ma"
alter vinj ac = 1
ac dec 20 10k 1g
let fbgain = v(xldo.fb)/v(vref)
let loop = fbgain/(1 - fbgain)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopph when loopdb=0 fall=1
let pm_low = 180 + phase
echo "pm_low_deg = $&pm_low"

let pm_min = min(min($pm_state, $pm_high), pm_low)
echo "pm_deg = $&pm_min"

* idle, the core off before the calibration starts
* With no load but the divider, the pass device's leakage at 125 C lifts vcore out of
* regulation. The core pulls it back once it is enabled.
alter vinj ac = 0
alter iextra dc = 0
op
let vcore_idle = v(vcore)
echo "vcore_idle = $&vcore_idle"

* a Gm cell switching on, from the calibration's typical state
alter vsup dc = $vsupply
alter vcore_en dc = $vsupply
alter iextra dc = 0
tran 1n 2u
meas tran vbefore avg v(vcore) from=0.8u to=1u
meas tran vdip min v(vcore) from=1u to=2u
meas tran vafter avg v(vcore) from=1.8u to=2u
let step = 1000*(vbefore - vdip)
let settled = 1000*(vbefore - vafter)
echo "step_mv = $&step"
echo "step_settled_mv = $&settled"
.endc
.end
