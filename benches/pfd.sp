* PFD wide flag, reset overlap and supply current, loaded by the charge pump
.param tedge=50p
vsup vdd 0 {vdd}

* case a: fdiv lags by 0.2 ns, one clear after the first edges only
vdd_a vdd_a 0 {vdd}
vref_a sref_a 0 pulse(0 {vdd} 2n {tedge} {tedge} 3.95n 8n)
rref_a sref_a ref_a 100
vfd_a sfd_a 0 pulse(0 {vdd} 2.2n {tedge} {tedge} 3.95n 8n)
rfd_a sfd_a fd_a 100
vclr_a sclr_a 0 pwl(0 0 7n 0 7.05n {vdd} 7.95n {vdd} 8n 0)
rclr_a sclr_a clr_a 100
xpfd_a ref_a fd_a up_a upb_a dn_a dnb_a wide_a clr_a vdd_a 0 pfd
iref_a vdd ib_a 20u
vctl_a vc_a 0 0.85
xcp_a up_a upb_a dn_a dnb_a vc_a vdd 0 vdd ib_a vdd 0 charge_pump

* case b: fdiv lags by 1.0 ns, one clear after the first edges only
vdd_b vdd_b 0 {vdd}
vref_b sref_b 0 pulse(0 {vdd} 2n {tedge} {tedge} 3.95n 8n)
rref_b sref_b ref_b 100
vfd_b sfd_b 0 pulse(0 {vdd} 3n {tedge} {tedge} 3.95n 8n)
rfd_b sfd_b fd_b 100
vclr_b sclr_b 0 pwl(0 0 7n 0 7.05n {vdd} 7.95n {vdd} 8n 0)
rclr_b sclr_b clr_b 100
xpfd_b ref_b fd_b up_b upb_b dn_b dnb_b wide_b clr_b vdd_b 0 pfd
iref_b vdd ib_b 20u
vctl_b vc_b 0 0.85
xcp_b up_b upb_b dn_b dnb_b vc_b vdd 0 vdd ib_b vdd 0 charge_pump

* case c: fdiv lags by 1.0 ns, clear in every low half of ref
vdd_c vdd_c 0 {vdd}
vref_c sref_c 0 pulse(0 {vdd} 2n {tedge} {tedge} 3.95n 8n)
rref_c sref_c ref_c 100
vfd_c sfd_c 0 pulse(0 {vdd} 3n {tedge} {tedge} 3.95n 8n)
rfd_c sfd_c fd_c 100
vclr_c sclr_c 0 pwl(0 0 7n 0 7.05n {vdd} 7.95n {vdd} 8n 0 15n 0 15.05n {vdd} 15.95n {vdd} 16n 0 23n 0 23.05n {vdd} 23.95n {vdd} 24n 0 31n 0 31.05n {vdd} 31.95n {vdd} 32n 0 39n 0 39.05n {vdd} 39.95n {vdd} 40n 0 47n 0 47.05n {vdd} 47.95n {vdd} 48n 0 55n 0 55.05n {vdd} 55.95n {vdd} 56n 0 63n 0 63.05n {vdd} 63.95n {vdd} 64n 0 71n 0 71.05n {vdd} 71.95n {vdd} 72n 0 79n 0 79.05n {vdd} 79.95n {vdd} 80n 0)
rclr_c sclr_c clr_c 100
xpfd_c ref_c fd_c up_c upb_c dn_c dnb_c wide_c clr_c vdd_c 0 pfd
iref_c vdd ib_c 20u
vctl_c vc_c 0 0.85
xcp_c up_c upb_c dn_c dnb_c vc_c vdd 0 vdd ib_c vdd 0 charge_pump

* case d: fdiv leads by 1.0 ns, clear in every low half of ref
vdd_d vdd_d 0 {vdd}
vref_d sref_d 0 pulse(0 {vdd} 2n {tedge} {tedge} 3.95n 8n)
rref_d sref_d ref_d 100
vfd_d sfd_d 0 pulse(0 {vdd} 1n {tedge} {tedge} 3.95n 8n)
rfd_d sfd_d fd_d 100
vclr_d sclr_d 0 pwl(0 0 7n 0 7.05n {vdd} 7.95n {vdd} 8n 0 15n 0 15.05n {vdd} 15.95n {vdd} 16n 0 23n 0 23.05n {vdd} 23.95n {vdd} 24n 0 31n 0 31.05n {vdd} 31.95n {vdd} 32n 0 39n 0 39.05n {vdd} 39.95n {vdd} 40n 0 47n 0 47.05n {vdd} 47.95n {vdd} 48n 0 55n 0 55.05n {vdd} 55.95n {vdd} 56n 0 63n 0 63.05n {vdd} 63.95n {vdd} 64n 0 71n 0 71.05n {vdd} 71.95n {vdd} 72n 0 79n 0 79.05n {vdd} 79.95n {vdd} 80n 0)
rclr_d sclr_d clr_d 100
xpfd_d ref_d fd_d up_d upb_d dn_d dnb_d wide_d clr_d vdd_d 0 pfd
iref_d vdd ib_d 20u
vctl_d vc_d 0 0.85
xcp_d up_d upb_d dn_d dnb_d vc_d vdd 0 vdd ib_d vdd 0 charge_pump

* case e: fdiv lags by 0.0 ns, one clear after the first edges only
vdd_e vdd_e 0 {vdd}
vref_e sref_e 0 pulse(0 {vdd} 2n {tedge} {tedge} 3.95n 8n)
rref_e sref_e ref_e 100
vfd_e sfd_e 0 pulse(0 {vdd} 2n {tedge} {tedge} 3.95n 8n)
rfd_e sfd_e fd_e 100
vclr_e sclr_e 0 pwl(0 0 7n 0 7.05n {vdd} 7.95n {vdd} 8n 0)
rclr_e sclr_e clr_e 100
xpfd_e ref_e fd_e up_e upb_e dn_e dnb_e wide_e clr_e vdd_e 0 pfd
iref_e vdd ib_e 20u
vctl_e vc_e 0 0.85
xcp_e up_e upb_e dn_e dnb_e vc_e vdd 0 vdd ib_e vdd 0 charge_pump

* case f: fdiv lags by 1 ns for five cycles, then by 0.2 ns, clear in every low half of ref
vdd_f vdd_f 0 {vdd}
vref_f sref_f 0 pulse(0 {vdd} 2n {tedge} {tedge} 3.95n 8n)
rref_f sref_f ref_f 100
vfd_f sfd_f 0 pwl(0 0 2.9750n 0 3.0250n {vdd} 6.9250n {vdd} 6.9750n 0 10.9750n 0 11.0250n {vdd} 14.9250n {vdd} 14.9750n 0 18.9750n 0 19.0250n {vdd} 22.9250n {vdd} 22.9750n 0 26.9750n 0 27.0250n {vdd} 30.9250n {vdd} 30.9750n 0 34.9750n 0 35.0250n {vdd} 38.9250n {vdd} 38.9750n 0 42.1750n 0 42.2250n {vdd} 46.1250n {vdd} 46.1750n 0 50.1750n 0 50.2250n {vdd} 54.1250n {vdd} 54.1750n 0 58.1750n 0 58.2250n {vdd} 62.1250n {vdd} 62.1750n 0 66.1750n 0 66.2250n {vdd} 70.1250n {vdd} 70.1750n 0 74.1750n 0 74.2250n {vdd} 78.1250n {vdd} 78.1750n 0)
rfd_f sfd_f fd_f 100
vclr_f sclr_f 0 pwl(0 0 7n 0 7.05n {vdd} 7.95n {vdd} 8n 0 15n 0 15.05n {vdd} 15.95n {vdd} 16n 0 23n 0 23.05n {vdd} 23.95n {vdd} 24n 0 31n 0 31.05n {vdd} 31.95n {vdd} 32n 0 39n 0 39.05n {vdd} 39.95n {vdd} 40n 0 47n 0 47.05n {vdd} 47.95n {vdd} 48n 0 55n 0 55.05n {vdd} 55.95n {vdd} 56n 0 63n 0 63.05n {vdd} 63.95n {vdd} 64n 0 71n 0 71.05n {vdd} 71.95n {vdd} 72n 0 79n 0 79.05n {vdd} 79.95n {vdd} 80n 0)
rclr_f sclr_f clr_f 100
xpfd_f ref_f fd_f up_f upb_f dn_f dnb_f wide_f clr_f vdd_f 0 pfd
iref_f vdd ib_f 20u
vctl_f vc_f 0 0.85
xcp_f up_f upb_f dn_f dnb_f vc_f vdd 0 vdd ib_f vdd 0 charge_pump

.tran 5p 82n
.options method=gear maxord=2

* case a and e: no flag for a short error
.meas tran wa_max max v(wide_a) from=8.5n to=82n
.meas tran wide_short param='wa_max > 0.5*vdd'
.meas tran we_max max v(wide_e) from=8.5n to=82n
.meas tran wide_zero param='we_max > 0.5*vdd'
* case b: flag sets and holds
.meas tran wb_min min v(wide_b) from=12n to=82n
.meas tran wide_long param='wb_min > 0.5*vdd'
* case c: flag high at every falling reference edge despite the clear
.meas tran sc1 find v(wide_c) at=14n
.meas tran sc2 find v(wide_c) at=22n
.meas tran sc3 find v(wide_c) at=30n
.meas tran sc4 find v(wide_c) at=38n
.meas tran sc5 find v(wide_c) at=46n
.meas tran sc6 find v(wide_c) at=54n
.meas tran sc7 find v(wide_c) at=62n
.meas tran sc8 find v(wide_c) at=70n
.meas tran sc9 find v(wide_c) at=78n
.meas tran wide_sticky param='min(min(min(min(min(min(min(min(sc1, sc2), sc3), sc4), sc5), sc6), sc7), sc8), sc9) > 0.5*vdd'
* case d: flag high at every falling reference edge despite the clear
.meas tran sd1 find v(wide_d) at=14n
.meas tran sd2 find v(wide_d) at=22n
.meas tran sd3 find v(wide_d) at=30n
.meas tran sd4 find v(wide_d) at=38n
.meas tran sd5 find v(wide_d) at=46n
.meas tran sd6 find v(wide_d) at=54n
.meas tran sd7 find v(wide_d) at=62n
.meas tran sd8 find v(wide_d) at=70n
.meas tran sd9 find v(wide_d) at=78n
.meas tran wide_sticky_lead param='min(min(min(min(min(min(min(min(sd1, sd2), sd3), sd4), sd5), sd6), sd7), sd8), sd9) > 0.5*vdd'
* case f: flag high while the error lasts, then cleared
.meas tran sf3 find v(wide_f) at=30n
.meas tran sf8 find v(wide_f) at=70n
.meas tran sf9 find v(wide_f) at=78n
.meas tran wide_held param='sf3 > 0.5*vdd'
.meas tran wide_cleared param='max(sf8, sf9) > 0.5*vdd'
* reset overlap at zero error
.meas tran up_w trig v(up_e) val='0.5*vdd' rise=6 targ v(up_e) val='0.5*vdd' fall=6
.meas tran dn_w trig v(dn_e) val='0.5*vdd' rise=6 targ v(dn_e) val='0.5*vdd' fall=6
.meas tran reset_ps param='0.5e12*(up_w + dn_w)'
.meas tran up_top max v(up_e) from=41n to=46n
.meas tran upb_bottom min v(upb_e) from=41n to=46n
.meas tran dn_top max v(dn_e) from=41n to=46n
.meas tran dnb_bottom min v(dnb_e) from=41n to=46n
.meas tran pulse_height_pct param='100*min(min(up_top, dn_top), min(vdd - upb_bottom, vdd - dnb_bottom))/vdd'
.meas tran upb_skew_ps trig v(up_e) val='0.5*vdd' rise=6 targ v(upb_e) val='0.5*vdd' fall=6
.meas tran ibias_a avg i(vdd_a) from=18n to=82n
.meas tran current_ua param='-1e6*ibias_a'

.control
set num_threads=1
.endc
.end
