* PFD wide flag set and held with fdiv lagging by 1 ns and no clear, loaded by the charge pump
.param tedge=50p
vsup vdd 0 {vdd}

* fdiv lags by 1.0 ns, one clear after the first edges only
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

* The flag is read as a level, so steps of up to 20 ps serve: at tt they gave the same flags as 5 ps
* for about a third of the CPU.
.tran 5p 82n 0 20p
.options method=gear maxord=2

* flag sets and holds
.meas tran wb_min min v(wide_b) from=12n to=82n
.meas tran wide_long param='wb_min > 0.5*vdd'

.control
set num_threads=1
.endc
.end
