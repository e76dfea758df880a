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
* run until the shift loop has settled from the start of the swing
.tran 5p 300n 0 5p

* average the last 50 ns
.meas tran vset_v avg v(vset) from=250n to=300n
.meas tran peak_v avg v(peak_a40) from=250n to=300n
.meas tran reference_v avg v(ref_a40) from=250n to=300n
.meas tran check_v avg v(chk_a40) from=250n to=300n
.meas tran d38 avg par('v(peak_a38)-v(ref_a38)') from=250n to=300n
.meas tran d40 avg par('v(peak_a40)-v(ref_a40)') from=250n to=300n
.meas tran d42 avg par('v(peak_a42)-v(ref_a42)') from=250n to=300n
.meas tran h38 avg par('v(peak_h38)-v(ref_h38)') from=250n to=300n
.meas tran h40 avg par('v(peak_h40)-v(ref_h40)') from=250n to=300n
.meas tran h42 avg par('v(peak_h42)-v(ref_h42)') from=250n to=300n
.meas tran e34 avg par('v(peak_a34)-v(chk_a34)') from=250n to=300n
.meas tran e36 avg par('v(peak_a36)-v(chk_a36)') from=250n to=300n
.meas tran e38 avg par('v(peak_a38)-v(chk_a38)') from=250n to=300n
.meas tran select_low avg par('v(cmp_a40)-v(ref_a40)') from=250n to=300n
.meas tran select_high avg par('v(cmp_a36)-v(chk_a36)') from=250n to=300n
.meas tran ripple pp v(peak_a40) from=290n to=300n

* interpolate the balance amplitudes
.meas tran balance param='d40 > 0 ? 0.38 - 0.02*d38/(d40 - d38) : 0.40 - 0.02*d40/(d42 - d40)'
.meas tran balance_harmonic param='h40 > 0 ? 0.38 - 0.02*h38/(h40 - h38) : 0.40 - 0.02*h40/(h42 - h40)'
.meas tran balance_check param='e36 > 0 ? 0.34 - 0.02*e34/(e36 - e34) : 0.36 - 0.02*e36/(e38 - e36)'
.meas tran difference_mv param='1000*d40'
.meas tran tracking_pct param='100*balance/vset_v - 100'
.meas tran harmonic_shift_pct param='100*balance_harmonic/balance - 100'
.meas tran check_pct param='100*balance_check/(0.9*vset_v) - 100'
.meas tran check_below param='balance_check < balance'
.meas tran select_mv param='1000*max(abs(select_low), abs(select_high))'
.meas tran ripple_mv param='1000*ripple'

* gain and offset sensitivity
* gain is peak - reference per volt of differential amplitude; a 1 mV offset between a
* follower and its replica moves the balance by offset_pct_per_mv.
.meas tran gain_v_per_v param='(d42 - d38)/0.08'
.meas tran offset_pct_per_mv param='0.1/((d42 - d38)/0.04)/vset_v'
.end
