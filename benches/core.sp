* top band of the oscillator core
.option method=trap rshunt=1e15

* the coil's pi model and the varactor
.include $ROOT/spice/coil.sp
.include $ROOT/spice/varactor.sp

* supplies and the core's tail from an ideal replica sink, 2.8 mA
vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
ireplica replica_bias 0 28u
vtune vtune 0 1.25
vbias_var vbias_var 0 1.15
vprecharge precharge 0 0

* band 0, every Gm cell on for a sure start
xcoil outp outn ct 0 coil
xvaractor outp outn vtune vbias_var precharge vdd 0 varactor
xcore outp outn ct replica_bias cell_bias replica_bias vdd vdd vdd vdd 0 0 0 0 vcore vdd 0 vco_core
icell cell_bias 0 60u
ikick outn outp pulse(0 1m 10p 10p 10p 100p 1)

* start the bank's plates at their switches' level and the varactor's wells at vtune
.nodeset v(xcore.bank_p0)=1.8 v(xcore.bank_n0)=1.8 v(xcore.bank_p1)=1.8 v(xcore.bank_n1)=1.8
.nodeset v(xcore.bank_p2)=1.8 v(xcore.bank_n2)=1.8 v(xcore.bank_p3)=1.8 v(xcore.bank_n3)=1.8
.nodeset v(xvaractor.gate_p)=1.15 v(xvaractor.gate_n)=1.15 v(xvaractor.xvar_p.p2)=1.25 v(xvaractor.xvar_n.p2)=1.25

.control
set num_threads=1
tran 5p 10n
let swing = v(outp) - v(outn)
meas tran t_first when swing=0 rise=15
meas tran t_last when swing=0 rise=35
let f_top_ghz = 20 / (t_last - t_first) / 1e9
print f_top_ghz
.endc
.end
