* amplitude amplifier, follower mode and loop gain
* The oscillator is replaced for this bench only by the core's tail device (lvt,
* 400/0.5 in 100 fingers) into ct, a behavioural conversion of tail current to
* differential amplitude, (2/pi)*330 ohm with the tank's 0.88 ns envelope time constant,
* and a linear detector of 0.77 V per volt of differential amplitude with the hold
* capacitor's 12.9 ns pole, both from the detector bench at tt.
.option method=trap
.param rp = 330
.param kdet = 0.77
vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
vct ct 0 0.7

* tail replica that makes fixed_bias, 28 uA
xfix fixed_bias fixed_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ifix fixed_bias 0 28u

* follower mode
vlevel level 0 0.385
ibf vdd ibf 10u
xfollow level level 0 fixed_bias core_f ibf vdd 0 amplitude_amp
xtailf ctf core_f vcore vcore sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=100 ad=58 as=59.16 pd=429 ps=437.6
vctf ctf 0 0.7

* enabled, loop broken at the tail gate
ibl vdd ibl 10u
xloop peakl level vdd fixed_bias core_l ibl vdd 0 amplitude_amp
vinj gate core_l dc 0 ac 1
xtaill ctl gate vcore vcore sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=100 ad=58 as=59.16 pd=429 ps=437.6
vsense ctl 0 0.7
bamp ampr 0 v = {2/3.14159265*rp}*i(vsense)
renv ampr ampl 1k
cenv ampl 0 0.88p
bdet detr 0 v = 0.385 + {kdet}*(v(ampl) - 0.8)
rdet detr peakl 1k
cdet peakl 0 12.9p

.control
set num_threads=1
op
let follow = 1000*(v(core_f) - v(fixed_bias))
let itail = 1000*i(vsense)
let vgate = v(core_l)
let amplitude = 1000*v(ampl)
echo "follow_mv = $&follow"
echo "fixed_bias_v = $&v(fixed_bias)"
echo "core_bias_v = $&vgate"
echo "tail_ma = $&itail"
echo "amplitude_mv = $&amplitude"
ac dec 40 1 1g
let loop = -v(core_l)/v(gate)
let amp = v(core_l)/v(peakl)
let plant = v(peakl)/v(gate)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopph when loopdb=0 fall=1
meas ac gain find vdb(amp) at=1
meas ac plantdc find vm(plant) at=1
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase
echo "gain_db = $&gain"
echo "plant_gain = $&plantdc"
echo "loop_ugf_mhz = $&ugf_mhz"
echo "loop_pm_deg = $&pm_deg"
.endc
.end
