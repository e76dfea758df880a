* Clamp closing on vctrl at 0.2 V with the pump disabled and a frequency error at the PFD
vsup vdd 0 {vdd}

* reference 125 MHz and feedback 135 MHz through 100 Ohm
vref sref 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
rref sref ref 100
vfd sfd 0 pulse(0 {vdd} 1.3n 50p 50p 3.654n 7.407n)
rfd sfd fdiv 100
vclr wide_clear 0 0

* clamp closes at 10 ns with a gate-like edge
vclamp sclamp 0 pwl(0 0 10n 0 10.1n {vdd})
rclamp sclamp clamp 100
vcode1 code1 0 {vdd}
vcode0 code0 0 0

* pump disabled
voff enable_off 0 0
xpfd_off ref fdiv up_off upb_off dn_off dnb_off wide_off wide_clear vdd 0 pfd
xcp_off up_off upb_off dn_off dnb_off vctrl_off code1 code0 enable_off ibcp_off vdd 0 charge_pump
xlf_off vctrl_off vtune_off clamp vmidc_off vdd 0 loop_filter
cvar_off vtune_off 0 1.8p
xb_off ibcp_off ibdiv_off ibdet_off ibamp_off fixb_off cellb_off vmid_off vmidc_off vbv_off vset_off vref_off good_off vdd vdd 0 bias

* loads on the other bias outputs
xldiv_off ibdiv_off ibdiv_off 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87

* Keep the step at 100 ps or less. With no limit, the run stopped with too small a time step at
* the reference edge near 549 ns.
.tran 10p 2.5u 0 100p
.options method=trap

* start with the filter and the varactor's node at 0.2 V
.ic v(vctrl_off)=0.2 v(xlf_off.zero)=0.2 v(vtune_off)=0.2

* clamp output and reference while the clamp pulls the filter up
.meas tran vmidc0_off find v(vmidc_off) at=9n
.meas tran vmid0_off find v(vmid_off) at=9n
.meas tran vmidc_max max v(vmidc_off) from=10n to=2.5u
.meas tran vmidc_min min v(vmidc_off) from=10n to=2.5u
.meas tran vmid_dev_mv param='1000*max(vmidc_max - vmidc0_off, vmidc0_off - vmidc_min)'
.meas tran vmid_max max v(vmid_off) from=10n to=2.5u
.meas tran vmid_min min v(vmid_off) from=10n to=2.5u
.meas tran vmid_ref_dev_mv param='1000*max(vmid_max - vmid0_off, vmid0_off - vmid_min)'
.meas tran vmidc_late_max max v(vmidc_off) from=0.5u to=2.5u
.meas tran vmidc_late_min min v(vmidc_off) from=0.5u to=2.5u
.meas tran vmid_dev_late_mv param='1000*max(vmidc_late_max - vmidc0_off, vmidc0_off - vmidc_late_min)'

* vctrl against vmid once settled, pump disabled
.meas tran dev_off_max max par('abs(v(vctrl_off) - v(vmid_off))') from=2u to=2.5u
.meas tran vctrl_dev_mv param='1000*dev_off_max'
.meas tran vmax_off max v(vctrl_off) from=2u to=2.5u
.meas tran vmin_off min v(vctrl_off) from=2u to=2.5u
.meas tran vctrl_drift_mv param='1000*max(vmax_off - vmid0_off, vmid0_off - vmin_off)'
.meas tran avg_off avg v(vctrl_off) from=2u to=2.5u
.meas tran vctrl_mean_mv param='1000*(avg_off - vmid0_off)'

.control
set num_threads=1
.endc
.end
