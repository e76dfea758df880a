* PFD wide flag cleared once the phase error falls from 1 ns to 0.2 ns, loaded by the charge pump
.param tedge=50p
vsup vdd 0 {vdd}

* fdiv lags by 1 ns for five cycles, then by 0.2 ns, clear in every low half of ref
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

* The flag is read as a level, so steps of up to 20 ps serve: at tt they gave the same flags as 5 ps
* for about a third of the CPU.
.tran 5p 82n 0 20p
.options method=gear maxord=2

* flag high while the error lasts, then cleared
.meas tran sf3 find v(wide_f) at=30n
.meas tran sf8 find v(wide_f) at=70n
.meas tran sf9 find v(wide_f) at=78n
.meas tran wide_held param='sf3 > 0.5*vdd'
.meas tran wide_cleared param='max(sf8, sf9) > 0.5*vdd'

.control
set num_threads=1
.endc
.end
