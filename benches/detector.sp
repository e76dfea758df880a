* peak detector tracking
.option method=trap

* supplies and the bias block's set half-amplitude through its output resistance
vdd vdd 0 {vdd}
vct ct 0 0.7
vset_source vset_source 0 0.4
xvset_out vset_source vset 0 sky130_fd_pr__res_high_po w=1 l=30

* five detectors at 0.34 to 0.42 V a side
vp_a34 sp_a34 0 sin(0.7 0.34 4g)
vn_a34 sn_a34 0 sin(0.7 -0.34 4g)
rp_a34 sp_a34 p_a34 50
rn_a34 sn_a34 n_a34 50
ib_a34 vdd ib_a34 10u
xa34 p_a34 n_a34 ct 0 vset peak_a34 ref_a34 chk_a34 cmp_a34 ib_a34 vdd 0 peak_detector

vp_a36 sp_a36 0 sin(0.7 0.36 4g)
vn_a36 sn_a36 0 sin(0.7 -0.36 4g)
rp_a36 sp_a36 p_a36 50
rn_a36 sn_a36 n_a36 50
ib_a36 vdd ib_a36 10u
xa36 p_a36 n_a36 ct vdd vset peak_a36 ref_a36 chk_a36 cmp_a36 ib_a36 vdd 0 peak_detector

vp_a38 sp_a38 0 sin(0.7 0.38 4g)
vn_a38 sn_a38 0 sin(0.7 -0.38 4g)
rp_a38 sp_a38 p_a38 50
rn_a38 sn_a38 n_a38 50
ib_a38 vdd ib_a38 10u
xa38 p_a38 n_a38 ct 0 vset peak_a38 ref_a38 chk_a38 cmp_a38 ib_a38 vdd 0 peak_detector

vp_a40 sp_a40 0 sin(0.7 0.4 4g)
vn_a40 sn_a40 0 sin(0.7 -0.4 4g)
rp_a40 sp_a40 p_a40 50
rn_a40 sn_a40 n_a40 50
ib_a40 vdd ib_a40 10u
xa40 p_a40 n_a40 ct 0 vset peak_a40 ref_a40 chk_a40 cmp_a40 ib_a40 vdd 0 peak_detector

vp_a42 sp_a42 0 sin(0.7 0.42 4g)
vn_a42 sn_a42 0 sin(0.7 -0.42 4g)
rp_a42 sp_a42 p_a42 50
rn_a42 sn_a42 n_a42 50
ib_a42 vdd ib_a42 10u
xa42 p_a42 n_a42 ct 0 vset peak_a42 ref_a42 chk_a42 cmp_a42 ib_a42 vdd 0 peak_detector

* common-mode second harmonic as the tank shows it
* Both sides dip by 7.5% of the half amplitude at each crest, so a crest stands 0.925
* of the half amplitude above the mean, the lowest ratio that the tank runs gave.
vp_h38 sp_h38 hp_h38 sin(0.7 0.38 4g)
vn_h38 sn_h38 hn_h38 sin(0.7 -0.38 4g)
vhp_h38 hp_h38 0 sin(0 0.0285 8g 0 0 90)
vhn_h38 hn_h38 0 sin(0 0.0285 8g 0 0 90)
rp_h38 sp_h38 p_h38 50
rn_h38 sn_h38 n_h38 50
ib_h38 vdd ib_h38 10u
xh38 p_h38 n_h38 ct 0 vset peak_h38 ref_h38 chk_h38 cmp_h38 ib_h38 vdd 0 peak_detector

vp_h40 sp_h40 hp_h40 sin(0.7 0.4 4g)
vn_h40 sn_h40 hn_h40 sin(0.7 -0.4 4g)
vhp_h40 hp_h40 0 sin(0 0.03 8g 0 0 90)
vhn_h40 hn_h40 0 sin(0 0.03 8g 0 0 90)
rp_h40 sp_h40 p_h40 50
rn_h40 sn_h40 n_h40 50
ib_h40 vdd ib_h40 10u
xh40 p_h40 n_h40 ct 0 vset peak_h40 ref_h40 chk_h40 cmp_h40 ib_h40 vdd 0 peak_detector

vp_h42 sp_h42 hp_h42 sin(0.7 0.42 4g)
vn_h42 sn_h42 hn_h42 sin(0.7 -0.42 4g)
vhp_h42 hp_h42 0 sin(0 0.0315 8g 0 0 90)
vhn_h42 hn_h42 0 sin(0 0.0315 8g 0 0 90)
rp_h42 sp_h42 p_h42 50
rn_h42 sn_h42 n_h42 50
ib_h42 vdd ib_h42 10u
xh42 p_h42 n_h42 ct 0 vset peak_h42 ref_h42 chk_h42 cmp_h42 ib_h42 vdd 0 peak_detector

* settling presets
* Every detector starts its measured run with peak, trough and shift at their settled levels,
* so that the operating point puts the references and the shift amplifier where the swing holds
* them. From the plain operating point the references slew down for about 100 ns, and the step
* in gref kicks the shift amplifier, whose loop takes about a microsecond to recover.
.param peak_ic_a34=0 trough_ic_a34=0 shift_ic_a34=0
.param peak_ic_a36=0 trough_ic_a36=0 shift_ic_a36=0
.param peak_ic_a38=0 trough_ic_a38=0 shift_ic_a38=0
.param peak_ic_a40=0 trough_ic_a40=0 shift_ic_a40=0
.param peak_ic_a42=0 trough_ic_a42=0 shift_ic_a42=0
.param peak_ic_h38=0 trough_ic_h38=0 shift_ic_h38=0
.param peak_ic_h40=0 trough_ic_h40=0 shift_ic_h40=0
.param peak_ic_h42=0 trough_ic_h42=0 shift_ic_h42=0
.ic v(peak_a34)={peak_ic_a34} v(xa34.trough)={trough_ic_a34} v(xa34.shift)={shift_ic_a34}
.ic v(peak_a36)={peak_ic_a36} v(xa36.trough)={trough_ic_a36} v(xa36.shift)={shift_ic_a36}
.ic v(peak_a38)={peak_ic_a38} v(xa38.trough)={trough_ic_a38} v(xa38.shift)={shift_ic_a38}
.ic v(peak_a40)={peak_ic_a40} v(xa40.trough)={trough_ic_a40} v(xa40.shift)={shift_ic_a40}
.ic v(peak_a42)={peak_ic_a42} v(xa42.trough)={trough_ic_a42} v(xa42.shift)={shift_ic_a42}
.ic v(peak_h38)={peak_ic_h38} v(xh38.trough)={trough_ic_h38} v(xh38.shift)={shift_ic_h38}
.ic v(peak_h40)={peak_ic_h40} v(xh40.trough)={trough_ic_h40} v(xh40.shift)={shift_ic_h40}
.ic v(peak_h42)={peak_ic_h42} v(xh42.trough)={trough_ic_h42} v(xh42.shift)={shift_ic_h42}

.control
set num_threads=1
save v(vset) v(peak_a34) v(peak_a36) v(peak_a38) v(peak_a40) v(peak_a42) v(peak_h38) v(peak_h40)
+ v(peak_h42) v(ref_a38) v(ref_a40) v(ref_a42) v(ref_h38) v(ref_h40) v(ref_h42) v(chk_a34) v(chk_a36)
+ v(chk_a38) v(chk_a40) v(cmp_a36) v(cmp_a40) v(xa34.trough) v(xa36.trough) v(xa38.trough)
+ v(xa40.trough) v(xa42.trough) v(xh38.trough) v(xh40.trough) v(xh42.trough) v(xa34.shift)
+ v(xa36.shift) v(xa38.shift) v(xa40.shift) v(xa42.shift) v(xh38.shift) v(xh40.shift) v(xh42.shift)

* presets from the operating point
op
foreach name a34 a36 a38 a40 a42 h38 h40 h42
  let level = v(peak_$name)
  alterparam peak_ic_$name = $&level
  let level = v(x{$name}.trough)
  alterparam trough_ic_$name = $&level
  let level = v(x{$name}.shift)
  alterparam shift_ic_$name = $&level
end
reset

* extrapolate the settling from 36 ns of swing, then from 24 ns more
* Each hold node nears its level about exponentially, so three samples a third of a run apart give
* the level by Aitken's rule. peak and trough are sampled at the sine's zero crossing, where a run
* starts, and shift, which follows the trough's ripple, is averaged over the cycle before. An
* approach that does not converge steadily keeps its last sample, and the divisor is kept off zero
* in that case because ngspice stops on a division by zero.
define settled(x0, x1, x2) x2 + ((x1 - x0)*(x2 - x1) gt 0)*(abs(x2 - x1) lt 0.9*abs(x1 - x0))*(x2 - x1)^2/((x1 - x0) - (x2 - x1) + 1 - ((x1 - x0)*(x2 - x1) gt 0)*(abs(x2 - x1) lt 0.9*abs(x1 - x0)))
foreach stop 36n 24n
  tran 5p $stop 0 5p

  * sample on a uniform 5 ps grid
  linearize
  let last = length(time) - 1
  let third = floor(last/3 + 0.5)
  foreach name a34 a36 a38 a40 a42 h38 h40 h42
    let wave = v(peak_$name)
    let level = settled(wave[last - 2*third], wave[last - third], wave[last])
    alterparam peak_ic_$name = $&level
    let wave = v(x{$name}.trough)
    let level = settled(wave[last - 2*third], wave[last - third], wave[last])
    alterparam trough_ic_$name = $&level
    let wave = v(x{$name}.shift)
    let level = settled(mean(wave[last - 2*third - 49, last - 2*third]), mean(wave[last - third - 49, last - third]), mean(wave[last - 49, last]))
    alterparam shift_ic_$name = $&level
  end
  reset
end

* run from the presets and average the last 20 ns
tran 5p 30n 0 5p

meas tran vset_v avg v(vset) from=10n to=30n
meas tran peak_v avg v(peak_a40) from=10n to=30n
meas tran reference_v avg v(ref_a40) from=10n to=30n
meas tran check_v avg v(chk_a40) from=10n to=30n
let d38_wave = v(peak_a38) - v(ref_a38)
meas tran d38 avg d38_wave from=10n to=30n
let d40_wave = v(peak_a40) - v(ref_a40)
meas tran d40 avg d40_wave from=10n to=30n
let d42_wave = v(peak_a42) - v(ref_a42)
meas tran d42 avg d42_wave from=10n to=30n
let h38_wave = v(peak_h38) - v(ref_h38)
meas tran h38 avg h38_wave from=10n to=30n
let h40_wave = v(peak_h40) - v(ref_h40)
meas tran h40 avg h40_wave from=10n to=30n
let h42_wave = v(peak_h42) - v(ref_h42)
meas tran h42 avg h42_wave from=10n to=30n
let e34_wave = v(peak_a34) - v(chk_a34)
meas tran e34 avg e34_wave from=10n to=30n
let e36_wave = v(peak_a36) - v(chk_a36)
meas tran e36 avg e36_wave from=10n to=30n
let e38_wave = v(peak_a38) - v(chk_a38)
meas tran e38 avg e38_wave from=10n to=30n
let select_low_wave = v(cmp_a40) - v(ref_a40)
meas tran select_low avg select_low_wave from=10n to=30n
let select_high_wave = v(cmp_a36) - v(chk_a36)
meas tran select_high avg select_high_wave from=10n to=30n
meas tran ripple pp v(peak_a40) from=20n to=30n

* interpolate the balance amplitudes
let above = d40 gt 0
let balance = above*(0.38 - 0.02*d38/(d40 - d38)) + (1 - above)*(0.40 - 0.02*d40/(d42 - d40))
let above = h40 gt 0
let balance_harmonic = above*(0.38 - 0.02*h38/(h40 - h38)) + (1 - above)*(0.40 - 0.02*h40/(h42 - h40))
let above = e36 gt 0
let balance_check = above*(0.34 - 0.02*e34/(e36 - e34)) + (1 - above)*(0.36 - 0.02*e36/(e38 - e36))
let difference_mv = 1000*d40
let tracking_pct = 100*balance/vset_v - 100
let harmonic_shift_pct = 100*balance_harmonic/balance - 100
let check_pct = 100*balance_check/(0.9*vset_v) - 100
let check_below = balance_check lt balance
let select_mv = 1000*max(abs(select_low), abs(select_high))
let ripple_mv = 1000*ripple

* gain and offset sensitivity
* gain is peak - reference per volt of differential amplitude; a 1 mV offset between a
* follower and its replica moves the balance by offset_pct_per_mv.
let gain_v_per_v = (d42 - d38)/0.08
let offset_pct_per_mv = 0.1/((d42 - d38)/0.04)/vset_v

* report the figures
echo "balance = $&balance"
echo "balance_harmonic = $&balance_harmonic"
echo "balance_check = $&balance_check"
echo "difference_mv = $&difference_mv"
echo "tracking_pct = $&tracking_pct"
echo "harmonic_shift_pct = $&harmonic_shift_pct"
echo "check_pct = $&check_pct"
echo "check_below = $&check_below"
echo "select_mv = $&select_mv"
echo "ripple_mv = $&ripple_mv"
echo "gain_v_per_v = $&gain_v_per_v"
echo "offset_pct_per_mv = $&offset_pct_per_mv"
.endc
.end
