* PFD wide flag held with fdiv lagging by 1 ns and wide_clear in every low half of ref, loaded by the charge pump
.param tedge=50p
vsup vdd 0 {vdd}

* fdiv lags by 1.0 ns, clear in every low half of ref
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

* The flag is read as a level, so steps of up to 20 ps serve: at tt they gave the same flags as 5 ps
* for about a third of the CPU.
.tran 5p 82n 0 20p
.options method=gear maxord=2

* flag high at every falling reference edge despite the clear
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

.control
set num_threads=1
.endc
.end
