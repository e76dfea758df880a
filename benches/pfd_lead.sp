* PFD wide flag held with fdiv leading by 1 ns and wide_clear in every low half of ref, loaded by the charge pump
.param tedge=50p
vsup vdd 0 {vdd}

* fdiv leads by 1.0 ns, clear in every low half of ref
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

* The flag is read as a level, so steps of up to 20 ps serve: at tt they gave the same flags as 5 ps
* for about a third of the CPU.
.tran 5p 82n 0 20p
.options method=gear maxord=2

* flag high at every falling reference edge despite the clear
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

.control
set num_threads=1
.endc
.end
