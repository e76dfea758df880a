* comparator resolution at the detector levels
.option method=trap

* supplies and strobe
vdd vdd 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 60n 50p 50p 8n 80n)
rclk sclk clk 100

* step inp by +/-2 mV, then +/-1 mV, around four levels
* The 26k, 7.4k and 0.5 pF are the detector's peak and replica nodes, so kickback is as in use.
vinp_l31 sinp_l31 0 pwl(0 0.3120 85n 0.3120 86n 0.3080 165n 0.3080 166n 0.3080 245n 0.3080 246n 0.3120 325n 0.3120 326n 0.3110 405n 0.3110 406n 0.3090 485n 0.3090 486n 0.3090 565n 0.3090 566n 0.3110)
vinn_l31 sinn_l31 0 0.31
rinp_l31 sinp_l31 inp_l31 26k
rinn_l31 sinn_l31 inn_l31 7.4k
cinp_l31 inp_l31 0 0.5p
cinn_l31 inn_l31 0 0.5p
xl31 inp_l31 inn_l31 clk out_l31 vdd 0 comparator
cout_l31 out_l31 0 5f

vinp_l35 sinp_l35 0 pwl(0 0.3520 85n 0.3520 86n 0.3480 165n 0.3480 166n 0.3480 245n 0.3480 246n 0.3520 325n 0.3520 326n 0.3510 405n 0.3510 406n 0.3490 485n 0.3490 486n 0.3490 565n 0.3490 566n 0.3510)
vinn_l35 sinn_l35 0 0.35
rinp_l35 sinp_l35 inp_l35 26k
rinn_l35 sinn_l35 inn_l35 7.4k
cinp_l35 inp_l35 0 0.5p
cinn_l35 inn_l35 0 0.5p
xl35 inp_l35 inn_l35 clk out_l35 vdd 0 comparator
cout_l35 out_l35 0 5f

vinp_l38 sinp_l38 0 pwl(0 0.3870 85n 0.3870 86n 0.3830 165n 0.3830 166n 0.3830 245n 0.3830 246n 0.3870 325n 0.3870 326n 0.3860 405n 0.3860 406n 0.3840 485n 0.3840 486n 0.3840 565n 0.3840 566n 0.3860)
vinn_l38 sinn_l38 0 0.385
rinp_l38 sinp_l38 inp_l38 26k
rinn_l38 sinn_l38 inn_l38 7.4k
cinp_l38 inp_l38 0 0.5p
cinn_l38 inn_l38 0 0.5p
xl38 inp_l38 inn_l38 clk out_l38 vdd 0 comparator
cout_l38 out_l38 0 5f

vinp_l47 sinp_l47 0 pwl(0 0.4720 85n 0.4720 86n 0.4680 165n 0.4680 166n 0.4680 245n 0.4680 246n 0.4720 325n 0.4720 326n 0.4710 405n 0.4710 406n 0.4690 485n 0.4690 486n 0.4690 565n 0.4690 566n 0.4710)
vinn_l47 sinn_l47 0 0.47
rinp_l47 sinp_l47 inp_l47 26k
rinn_l47 sinn_l47 inn_l47 7.4k
cinp_l47 inp_l47 0 0.5p
cinn_l47 inn_l47 0 0.5p
xl47 inp_l47 inn_l47 clk out_l47 vdd 0 comparator
cout_l47 out_l47 0 5f

.tran 10p 640n 0 20p

* sample out 6 ns after each strobe
.meas tran o_l31_0 find v(out_l31) at=66n
.meas tran o_l31_1 find v(out_l31) at=146n
.meas tran o_l31_2 find v(out_l31) at=226n
.meas tran o_l31_3 find v(out_l31) at=306n
.meas tran o_l31_4 find v(out_l31) at=386n
.meas tran o_l31_5 find v(out_l31) at=466n
.meas tran o_l31_6 find v(out_l31) at=546n
.meas tran o_l31_7 find v(out_l31) at=626n
.meas tran err_l31 param='abs((o_l31_0 > 0.9) - 1) + abs((o_l31_1 > 0.9) - 0) + abs((o_l31_2 > 0.9) - 0) + abs((o_l31_3 > 0.9) - 1) + abs((o_l31_4 > 0.9) - 1) + abs((o_l31_5 > 0.9) - 0) + abs((o_l31_6 > 0.9) - 0) + abs((o_l31_7 > 0.9) - 1)'
.meas tran o_l35_0 find v(out_l35) at=66n
.meas tran o_l35_1 find v(out_l35) at=146n
.meas tran o_l35_2 find v(out_l35) at=226n
.meas tran o_l35_3 find v(out_l35) at=306n
.meas tran o_l35_4 find v(out_l35) at=386n
.meas tran o_l35_5 find v(out_l35) at=466n
.meas tran o_l35_6 find v(out_l35) at=546n
.meas tran o_l35_7 find v(out_l35) at=626n
.meas tran err_l35 param='abs((o_l35_0 > 0.9) - 1) + abs((o_l35_1 > 0.9) - 0) + abs((o_l35_2 > 0.9) - 0) + abs((o_l35_3 > 0.9) - 1) + abs((o_l35_4 > 0.9) - 1) + abs((o_l35_5 > 0.9) - 0) + abs((o_l35_6 > 0.9) - 0) + abs((o_l35_7 > 0.9) - 1)'
.meas tran o_l38_0 find v(out_l38) at=66n
.meas tran o_l38_1 find v(out_l38) at=146n
.meas tran o_l38_2 find v(out_l38) at=226n
.meas tran o_l38_3 find v(out_l38) at=306n
.meas tran o_l38_4 find v(out_l38) at=386n
.meas tran o_l38_5 find v(out_l38) at=466n
.meas tran o_l38_6 find v(out_l38) at=546n
.meas tran o_l38_7 find v(out_l38) at=626n
.meas tran err_l38 param='abs((o_l38_0 > 0.9) - 1) + abs((o_l38_1 > 0.9) - 0) + abs((o_l38_2 > 0.9) - 0) + abs((o_l38_3 > 0.9) - 1) + abs((o_l38_4 > 0.9) - 1) + abs((o_l38_5 > 0.9) - 0) + abs((o_l38_6 > 0.9) - 0) + abs((o_l38_7 > 0.9) - 1)'
.meas tran o_l47_0 find v(out_l47) at=66n
.meas tran o_l47_1 find v(out_l47) at=146n
.meas tran o_l47_2 find v(out_l47) at=226n
.meas tran o_l47_3 find v(out_l47) at=306n
.meas tran o_l47_4 find v(out_l47) at=386n
.meas tran o_l47_5 find v(out_l47) at=466n
.meas tran o_l47_6 find v(out_l47) at=546n
.meas tran o_l47_7 find v(out_l47) at=626n
.meas tran err_l47 param='abs((o_l47_0 > 0.9) - 1) + abs((o_l47_1 > 0.9) - 0) + abs((o_l47_2 > 0.9) - 0) + abs((o_l47_3 > 0.9) - 1) + abs((o_l47_4 > 0.9) - 1) + abs((o_l47_5 > 0.9) - 0) + abs((o_l47_6 > 0.9) - 0) + abs((o_l47_7 > 0.9) - 1)'
.meas tran errors param='err_l31 + err_l35 + err_l38 + err_l47'
.meas tran strobe2 when v(clk)=0.9 rise=2
.meas tran fall2 when v(out_l38)=0.9 fall=1 td=140n
.meas tran strobe6 when v(clk)=0.9 rise=6
.meas tran fall6 when v(out_l38)=0.9 fall=1 td=460n
.meas tran delay_2mv_ps param='1e12*(fall2 - strobe2)'
.meas tran delay_1mv_ps param='1e12*(fall6 - strobe6)'
.meas tran supply_ua avg par('-i(vdd)*1e6') from=0 to=640n
.end
