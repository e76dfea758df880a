* Bias currents, vmid and vbias_var, and start-up from a 1 us supply ramp
vsup vdd 0 {vdd}
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
vcore vcore 0 {vcore}

* steady supply
xb_dc cp_dc div_dc det_dc amp_dc fix_dc cel_dc vmid_dc vmidc_dc vbv_dc vset_dc vref_dc good_dc vdd vdd 0 bias
vm_cp_dc cp_dc lcp_dc 0
xlcp_dc lcp_dc lcp_dc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vm_div_dc div_dc ldiv_dc 0
xldiv_dc ldiv_dc ldiv_dc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87
vm_det_dc det_dc ldet_dc 0
xldet_dc ldet_dc ldet_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_amp_dc amp_dc lamp_dc 0
xlamp_dc lamp_dc lamp_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_fix_dc lfix_dc fix_dc 0
xlfix_dc lfix_dc lfix_dc vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
vm_cel_dc lcel_dc cel_dc 0
xlcel_dc lcel_dc lcel_dc vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* supply ramped from 0 V in 1 us
xb_ramp cp_ramp div_ramp det_ramp amp_ramp fix_ramp cel_ramp vmid_ramp vmidc_ramp vbv_ramp vset_ramp vref_ramp good_ramp vdd_ramp vdd_ramp 0 bias
vm_cp_ramp cp_ramp lcp_ramp 0
xlcp_ramp lcp_ramp lcp_ramp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vm_div_ramp div_ramp ldiv_ramp 0
xldiv_ramp ldiv_ramp ldiv_ramp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87
vm_det_ramp det_ramp ldet_ramp 0
xldet_ramp ldet_ramp ldet_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_amp_ramp amp_ramp lamp_ramp 0
xlamp_ramp lamp_ramp lamp_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_fix_ramp lfix_ramp fix_ramp 0
xlfix_ramp lfix_ramp lfix_ramp vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
vm_cel_ramp lcel_ramp cel_ramp 0
xlcel_ramp lcel_ramp lcel_ramp vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

.tran 2n 4u
.options method=gear maxord=2

.meas tran icp_ua_raw find i(vm_cp_dc) at=3.9u
.meas tran icp_ua param='1e6*icp_ua_raw'
.meas tran idiv_ua_raw find i(vm_div_dc) at=3.9u
.meas tran idiv_ua param='1e6*idiv_ua_raw'
.meas tran idet_ua_raw find i(vm_det_dc) at=3.9u
.meas tran idet_ua param='1e6*idet_ua_raw'
.meas tran iamp_ua_raw find i(vm_amp_dc) at=3.9u
.meas tran iamp_ua param='1e6*iamp_ua_raw'
.meas tran ifixed_ua_raw find i(vm_fix_dc) at=3.9u
.meas tran ifixed_ua param='1e6*ifixed_ua_raw'
.meas tran icell_ua_raw find i(vm_cel_dc) at=3.9u
.meas tran icell_ua param='1e6*icell_ua_raw'
.meas tran start_icp_ua_raw find i(vm_cp_ramp) at=3.9u
.meas tran start_icp_ua param='1e6*start_icp_ua_raw'
.meas tran start_idiv_ua_raw find i(vm_div_ramp) at=3.9u
.meas tran start_idiv_ua param='1e6*start_idiv_ua_raw'
.meas tran start_idet_ua_raw find i(vm_det_ramp) at=3.9u
.meas tran start_idet_ua param='1e6*start_idet_ua_raw'
.meas tran start_iamp_ua_raw find i(vm_amp_ramp) at=3.9u
.meas tran start_iamp_ua param='1e6*start_iamp_ua_raw'
.meas tran start_ifixed_ua_raw find i(vm_fix_ramp) at=3.9u
.meas tran start_ifixed_ua param='1e6*start_ifixed_ua_raw'
.meas tran start_icell_ua_raw find i(vm_cel_ramp) at=3.9u
.meas tran start_icell_ua param='1e6*start_icell_ua_raw'
.meas tran vmid find v(vmid_dc) at=3.9u
.meas tran vbias_var find v(vbv_dc) at=3.9u
.meas tran vfixed find v(fix_dc) at=3.9u
.meas tran vcell find v(cel_dc) at=3.9u
.meas tran isup_raw avg i(vsup) from=3u to=3.9u
.meas tran supply_ua param='-1e6*isup_raw'
.meas tran start_ratio param='min(min(start_icp_ua/icp_ua, start_idiv_ua/idiv_ua), min(start_ifixed_ua/ifixed_ua, start_icell_ua/icell_ua))'
.control
set num_threads=1
.endc
.end
