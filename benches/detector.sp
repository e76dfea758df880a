* peak detector tracking
.option method=trap

* supplies and centre tap
.param half = {vdd*2/9}
vdd vdd 0 {vdd}
vct ct 0 0.7
vset vset 0 {half}

* drive five detectors at 0.34 to 0.42 V a side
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

.tran 5p 200n 0 5p

* average the last 50 ns
.meas tran peak_v avg v(peak_a40) from=150n to=200n
.meas tran reference_v avg v(ref_a40) from=150n to=200n
.meas tran check_v avg v(chk_a40) from=150n to=200n
.meas tran d38 avg par('v(peak_a38)-v(ref_a38)') from=150n to=200n
.meas tran d40 avg par('v(peak_a40)-v(ref_a40)') from=150n to=200n
.meas tran d42 avg par('v(peak_a42)-v(ref_a42)') from=150n to=200n
.meas tran e34 avg par('v(peak_a34)-v(chk_a34)') from=150n to=200n
.meas tran e36 avg par('v(peak_a36)-v(chk_a36)') from=150n to=200n
.meas tran e38 avg par('v(peak_a38)-v(chk_a38)') from=150n to=200n
.meas tran select_low avg par('v(cmp_a40)-v(ref_a40)') from=150n to=200n
.meas tran select_high avg par('v(cmp_a36)-v(chk_a36)') from=150n to=200n
.meas tran ripple pp v(peak_a40) from=190n to=200n

* interpolate the balance amplitudes
* The set value scales with vdd, so tracking is read against (2/9)*vdd a side and
* error against 0.4 V.
.meas tran balance param='d40 > 0 ? 0.38 - 0.02*d38/(d40 - d38) : 0.40 - 0.02*d40/(d42 - d40)'
.meas tran balance_check param='e36 > 0 ? 0.34 - 0.02*e34/(e36 - e34) : 0.36 - 0.02*e36/(e38 - e36)'
.meas tran difference_mv param='1000*d40'
.meas tran error_pct param='100*balance/0.4 - 100'
.meas tran tracking_pct param='100*balance/half - 100'
.meas tran check_pct param='100*balance_check/(0.9*half) - 100'
.meas tran check_below param='balance_check < balance'
.meas tran select_mv param='1000*max(abs(select_low), abs(select_high))'
.meas tran ripple_mv param='1000*ripple'
.end
