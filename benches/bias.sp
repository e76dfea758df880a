* Bias and reference: line, ripple, start-up and settling

* proposed bias wait, 2500 reference cycles
.param wait_us=20

* supplies
vsup vdd 0 dc {vdd} ac 1
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 100u {vdd})
vcore vcore 0 {vcore}

* steady supply, swept for the line test and rippled for the AC test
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
cclamp_dc vmidc_dc 0 1p

* steady supply with core_enable low
voffsup vdd_off 0 {vdd}
xb_off cp_off div_off det_off amp_off fix_off cel_off vmid_off vmidc_off vbv_off vset_off vref_off good_off 0 vdd_off 0 bias
vm_cp_off cp_off lcp_off 0
xlcp_off lcp_off lcp_off 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vm_div_off div_off ldiv_off 0
xldiv_off ldiv_off ldiv_off 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87
vm_fix_off lfix_off fix_off 0
xlfix_off lfix_off lfix_off vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
vm_cel_off lcel_off cel_off 0
xlcel_off lcel_off lcel_off vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* supply ramped from 0 V in 1 us
xb_fast cp_fast div_fast det_fast amp_fast fix_fast cel_fast vmid_fast vmidc_fast vbv_fast vset_fast vref_fast good_fast vdd_fast vdd_fast 0 bias
vm_cp_fast cp_fast lcp_fast 0
xlcp_fast lcp_fast lcp_fast 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vm_div_fast div_fast ldiv_fast 0
xldiv_fast ldiv_fast ldiv_fast 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87
vm_det_fast det_fast ldet_fast 0
xldet_fast ldet_fast ldet_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_amp_fast amp_fast lamp_fast 0
xlamp_fast lamp_fast lamp_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_fix_fast lfix_fast fix_fast 0
xlfix_fast lfix_fast lfix_fast vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
vm_cel_fast lcel_fast cel_fast 0
xlcel_fast lcel_fast lcel_fast vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* supply ramped from 0 V in 100 us
xb_slow cp_slow div_slow det_slow amp_slow fix_slow cel_slow vmid_slow vmidc_slow vbv_slow vset_slow vref_slow good_slow vdd_slow vdd_slow 0 bias
vm_cp_slow cp_slow lcp_slow 0
xlcp_slow lcp_slow lcp_slow 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vm_div_slow div_slow ldiv_slow 0
xldiv_slow ldiv_slow ldiv_slow 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87
vm_fix_slow lfix_slow fix_slow 0
xlfix_slow lfix_slow lfix_slow vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
vm_cel_slow lcel_slow cel_slow 0
xlcel_slow lcel_slow lcel_slow vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

.options method=gear maxord=2
.tran 20n 130u 0 50n

* outputs and currents on the steady supply
.meas tran vmid find v(vmid_dc) at=120u
.meas tran vmid_clamp find v(vmidc_dc) at=120u
.meas tran vbias_var find v(vbv_dc) at=120u
.meas tran vset find v(vset_dc) at=120u
.meas tran vref find v(vref_dc) at=120u
.meas tran offset_mv param='1000*(vbias_var-vmid)'
.meas tran clamp_offset_mv param='1000*(vmid_clamp-vmid)'
.meas tran icp_ua_raw find i(vm_cp_dc) at=120u
.meas tran icp_ua param='1e6*icp_ua_raw'
.meas tran idiv_ua_raw find i(vm_div_dc) at=120u
.meas tran idiv_ua param='1e6*idiv_ua_raw'
.meas tran idet_ua_raw find i(vm_det_dc) at=120u
.meas tran idet_ua param='1e6*idet_ua_raw'
.meas tran iamp_ua_raw find i(vm_amp_dc) at=120u
.meas tran iamp_ua param='1e6*iamp_ua_raw'
.meas tran ifixed_ua_raw find i(vm_fix_dc) at=120u
.meas tran ifixed_ua param='1e6*ifixed_ua_raw'
.meas tran icell_ua_raw find i(vm_cel_dc) at=120u
.meas tran icell_ua param='1e6*icell_ua_raw'
.meas tran isup_raw avg i(vsup) from=110u to=120u
.meas tran supply_ua param='-1e6*isup_raw'

* core_enable low
.meas tran ifixed_off_raw find i(vm_fix_off) at=120u
.meas tran ifixed_off_ua param='1e6*ifixed_off_raw'
.meas tran icell_off_raw find i(vm_cel_off) at=120u
.meas tran icell_off_ua param='1e6*icell_off_raw'
.meas tran idiv_off_raw find i(vm_div_off) at=120u
.meas tran idiv_off_ua param='1e6*idiv_off_raw'
.meas tran core_off_ua param='max(ifixed_off_ua, icell_off_ua)'

* fast ramp: settling and reference good
* Each output is compared with the same output of the steady instance, which starts at its
* operating point, so the last 1% crossing of the difference is the settling time.
.meas tran tset_vmid when par('abs(v(vmid_fast)-v(vmid_dc))-0.01*v(vmid_dc)')=0 cross=last
.meas tran tset_vbv when par('abs(v(vbv_fast)-v(vbv_dc))-0.01*v(vbv_dc)')=0 cross=last
.meas tran tset_vset when par('abs(v(vset_fast)-v(vset_dc))-0.01*v(vset_dc)')=0 cross=last
.meas tran tset_vref when par('abs(v(vref_fast)-v(vref_dc))-0.01*v(vref_dc)')=0 cross=last
.meas tran tset_vmidc when par('abs(v(vmidc_fast)-v(vmidc_dc))-0.01*v(vmidc_dc)')=0 cross=last
.meas tran settle_us param='1e6*max(max(max(tset_vmid, tset_vbv), max(tset_vset, tset_vref)), tset_vmidc)-1'
.meas tran bias_wait_us param='wait_us'
.meas tran wait_cycles param='wait_us*125'
.meas tran good_rise when v(good_fast)=par('0.5*v(vdd_fast)') rise=last
.meas tran good_us param='1e6*good_rise-1'
.meas tran vmid_at_good find v(vmid_fast) when v(good_fast)=par('0.5*v(vdd_fast)') rise=last
.meas tran vmid_at_good_pct param='100*vmid_at_good/vmid'
.meas tran good_fast_at_wait find v(good_fast) at='1e-6*(1+wait_us)'
.meas tran start_fast_good param='good_fast_at_wait > 0.5*vdd'
.meas tran start_icp_ua_raw find i(vm_cp_fast) at=120u
.meas tran start_icp_ua param='1e6*start_icp_ua_raw'
.meas tran start_idiv_ua_raw find i(vm_div_fast) at=120u
.meas tran start_idiv_ua param='1e6*start_idiv_ua_raw'
.meas tran start_idet_ua_raw find i(vm_det_fast) at=120u
.meas tran start_idet_ua param='1e6*start_idet_ua_raw'
.meas tran start_iamp_ua_raw find i(vm_amp_fast) at=120u
.meas tran start_iamp_ua param='1e6*start_iamp_ua_raw'
.meas tran start_ifixed_ua_raw find i(vm_fix_fast) at=120u
.meas tran start_ifixed_ua param='1e6*start_ifixed_ua_raw'
.meas tran start_icell_ua_raw find i(vm_cel_fast) at=120u
.meas tran start_icell_ua param='1e6*start_icell_ua_raw'

* slow ramp: reference good and currents once the supply is up
.meas tran slow_vmid find v(vmid_slow) at='1e-6*(100+wait_us)'
.meas tran slow_vmid_pct param='100*slow_vmid/vmid'
.meas tran good_slow_at_wait find v(good_slow) at='1e-6*(100+wait_us)'
.meas tran start_slow_good param='good_slow_at_wait > 0.5*vdd'
.meas tran slow_icp_ua_raw find i(vm_cp_slow) at='1e-6*(100+wait_us)'
.meas tran slow_icp_ua param='1e6*slow_icp_ua_raw'
.meas tran slow_idiv_ua_raw find i(vm_div_slow) at='1e-6*(100+wait_us)'
.meas tran slow_idiv_ua param='1e6*slow_idiv_ua_raw'
.meas tran slow_ifixed_ua_raw find i(vm_fix_slow) at='1e-6*(100+wait_us)'
.meas tran slow_ifixed_ua param='1e6*slow_ifixed_ua_raw'
.meas tran slow_icell_ua_raw find i(vm_cel_slow) at='1e-6*(100+wait_us)'
.meas tran slow_icell_ua param='1e6*slow_icell_ua_raw'
.meas tran start_ratio param='min(min(start_icp_ua/icp_ua, start_idiv_ua/idiv_ua), min(start_ifixed_ua/ifixed_ua, start_icell_ua/icell_ua))'
.control
set num_threads=1

* sweep vdd for the line test, worst deviation from the value at 1.8 V
dc vsup 1.71 1.89 0.01
let line_vmid = 100*vecmax(abs(v(vmid_dc)/v(vmid_dc)[9] - 1))
let line_vbv = 100*vecmax(abs(v(vbv_dc)/v(vbv_dc)[9] - 1))
let line_vset = 100*vecmax(abs(v(vset_dc)/v(vset_dc)[9] - 1))
let line_vref = 100*vecmax(abs(v(vref_dc)/v(vref_dc)[9] - 1))
let line_vmidc = 100*vecmax(abs(v(vmidc_dc)/v(vmidc_dc)[9] - 1))
let line = max(max(line_vmid, line_vbv), max(line_vset, line_vref))
echo "line_vmid_pct = $&line_vmid"
echo "line_vbv_pct = $&line_vbv"
echo "line_vset_pct = $&line_vset"
echo "line_vref_pct = $&line_vref"
echo "line_vmidc_pct = $&line_vmidc"
echo "line_pct = $&line"

* ripple on vdd at 1 MHz
ac lin 3 0.9meg 1.1meg
let psrr_vmid = -real(db(v(vmid_dc))[1])
let psrr_vbv = -real(db(v(vbv_dc))[1])
let psrr_vset = -real(db(v(vset_dc))[1])
let psrr_vref = -real(db(v(vref_dc))[1])
let psrr_vmidc = -real(db(v(vmidc_dc))[1])
let psrr = min(min(psrr_vmid, psrr_vbv), min(psrr_vset, psrr_vref))
echo "psrr_vmid_db = $&psrr_vmid"
echo "psrr_vbv_db = $&psrr_vbv"
echo "psrr_vset_db = $&psrr_vset"
echo "psrr_vref_db = $&psrr_vref"
echo "psrr_vmidc_db = $&psrr_vmidc"
echo "psrr_db = $&psrr"
.endc
.end
