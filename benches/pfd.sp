* PFD reset overlap, pulse height and skew at zero phase error, loaded by the charge pump
.param tedge=50p
vsup vdd 0 {vdd}

* fdiv and reference aligned, one clear after the first edges only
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

* the run ends after the sixth cycle, which the rows read
.tran 5p 47n
.options method=gear maxord=2

* no flag for a zero error
.meas tran we_max max v(wide_e) from=8.5n to=47n
.meas tran wide_zero param='we_max > 0.5*vdd'

* reset overlap and swing in the sixth cycle
.meas tran up_w trig v(up_e) val='0.5*vdd' rise=6 targ v(up_e) val='0.5*vdd' fall=6
.meas tran dn_w trig v(dn_e) val='0.5*vdd' rise=6 targ v(dn_e) val='0.5*vdd' fall=6
.meas tran reset_ps param='0.5e12*(up_w + dn_w)'
.meas tran up_top max v(up_e) from=41n to=46n
.meas tran upb_bottom min v(upb_e) from=41n to=46n
.meas tran dn_top max v(dn_e) from=41n to=46n
.meas tran dnb_bottom min v(dnb_e) from=41n to=46n
.meas tran pulse_height_pct param='100*min(min(up_top, dn_top), min(vdd - upb_bottom, vdd - dnb_bottom))/vdd'
.meas tran upb_skew_ps trig v(up_e) val='0.5*vdd' rise=6 targ v(upb_e) val='0.5*vdd' fall=6

.control
set num_threads=1
.endc
.end
