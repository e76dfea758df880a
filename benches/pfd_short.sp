* PFD wide flag with fdiv lagging by 0.2 ns and PFD supply current, loaded by the charge pump
.param tedge=50p
vsup vdd 0 {vdd}

* fdiv lags by 0.2 ns, one clear after the first edges only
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

* The flag is read as a level, so steps of up to 20 ps serve: at tt they gave the same flags as 5 ps
* for about a third of the CPU.
.tran 5p 82n 0 20p
.options method=gear maxord=2

* no flag for a short error
.meas tran wa_max max v(wide_a) from=8.5n to=82n
.meas tran wide_short param='wa_max > 0.5*vdd'

* supply current of the PFD
.meas tran ibias_a avg i(vdd_a) from=18n to=82n
.meas tran current_ua param='-1e6*ibias_a'

.control
set num_threads=1
.endc
.end
