* Pump held off while the loop is clamped to vmid, frequency error at the PFD
vsup vdd 0 {vdd}

* reference 125 MHz and feedback 135 MHz through 100 Ohm
vref sref 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
rref sref ref 100
vfd sfd 0 pulse(0 {vdd} 1.3n 50p 50p 3.654n 7.407n)
rfd sfd fdiv 100
vclr wide_clear 0 0
vclamp clamp 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 0

* pump disabled
voff enable_off 0 0
xpfd_off ref fdiv up_off upb_off dn_off dnb_off wide_off wide_clear vdd 0 pfd
xcp_off up_off upb_off dn_off dnb_off vctrl_off code1 code0 enable_off ibcp_off vdd 0 charge_pump
xlf_off vctrl_off vtune_off clamp vmidc_off vdd 0 loop_filter
cvar_off vtune_off 0 1.8p
xb_off ibcp_off ibdiv_off ibdet_off ibamp_off fixb_off cellb_off vmid_off vmidc_off vbv_off vset_off vref_off good_off vdd vdd 0 bias

* pump enabled, for contrast
von enable_on 0 {vdd}
xpfd_on ref fdiv up_on upb_on dn_on dnb_on wide_on wide_clear vdd 0 pfd
xcp_on up_on upb_on dn_on dnb_on vctrl_on code1 code0 enable_on ibcp_on vdd 0 charge_pump
xlf_on vctrl_on vtune_on clamp vmidc_on vdd 0 loop_filter
cvar_on vtune_on 0 1.8p
xb_on ibcp_on ibdiv_on ibdet_on ibamp_on fixb_on cellb_on vmid_on vmidc_on vbv_on vset_on vref_on good_on vdd vdd 0 bias

* loads on the other bias outputs
xldiv_off ibdiv_off ibdiv_off 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87
xldiv_on ibdiv_on ibdiv_on 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87

.tran 10p 200n
.options method=gear maxord=2
.meas tran vmid0_off find v(vmid_off) at=0.5n
.meas tran vmid0_on find v(vmid_on) at=0.5n
.meas tran dev_off_max max par('abs(v(vctrl_off) - v(vmid_off))') from=2n to=200n
.meas tran vctrl_dev_mv param='1000*dev_off_max'
.meas tran vmax_off max v(vctrl_off) from=2n to=200n
.meas tran vmin_off min v(vctrl_off) from=2n to=200n
.meas tran vctrl_drift_mv param='1000*max(vmax_off - vmid0_off, vmid0_off - vmin_off)'
.meas tran avg_off avg v(vctrl_off) from=2n to=200n
.meas tran vctrl_mean_mv param='1000*(avg_off - vmid0_off)'
.meas tran dev_on_max max par('abs(v(vctrl_on) - v(vmid_on))') from=2n to=200n
.meas tran vctrl_dev_on_mv param='1000*dev_on_max'
.meas tran vmax_on max v(vctrl_on) from=2n to=200n
.meas tran vmin_on min v(vctrl_on) from=2n to=200n
.meas tran vctrl_drift_on_mv param='1000*max(vmax_on - vmid0_on, vmid0_on - vmin_on)'
.control
set num_threads=1
.endc
.end
