* amplitude loop step response with a stand-in oscillator
* The oscillator is replaced for this bench only: the core's tail device (lvt, 400/0.5 in
* 100 fingers) feeds ct, and the differential amplitude is (2/pi)*Rp times its current plus
* 1.2 mA of enabled Gm cells, with the tank's 0.88 ns envelope time constant. The tank
* nodes are behavioural sines at 4 GHz around ct, fed to the real detector through 50 ohm.
* The loop is enabled at 0.4 us from the end of a Gm search above the set value, and Rp
* steps from 330 to 300 ohm at 1.4 us. A loop near 1 MHz leaves about 4% of the dip
* 500 ns later.
.option method=trap
vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
vct ct 0 0.7

* tail replica that makes fixed_bias, 28 uA
xfix fixed_bias fixed_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ifix fixed_bias 0 28u

* logic enable through its driver resistance
ven enable_s 0 pwl(0 0 400n 0 400.1n {vdd})
ren enable_s enable 100

* amplifier and core tail
ibamp vdd ibamp 10u
xamp peak reference enable fixed_bias core_bias ibamp vdd 0 amplitude_amp
xtail ctail core_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=100 ad=58 as=59.16 pd=429 ps=437.6
vsense ctail 0 0.7

* stand-in tank
vrp rp 0 pwl(0 330 1400n 330 1401n 300)
bamp ampr 0 v = 2/3.14159265*v(rp)*(i(vsense) + 1.2m)
renv ampr ampl 1k
cenv ampl 0 0.88p
boutp tp 0 v = 0.7 + 0.5*v(ampl)*sin(2*3.14159265*4e9*time)
boutn tn 0 v = 0.7 - 0.5*v(ampl)*sin(2*3.14159265*4e9*time)
rtp tp outp 50
rtn tn outn 50

* detector
ibdet vdd ibdet 10u
vset vset 0 {vdd*2/9}
xdet outp outn ct 0 vset peak reference check cmp_ref ibdet vdd 0 peak_detector

.tran 12.5p 2400n 0 12.5p

* follower mode and hand-over
.meas tran follow_mv avg par('1000*(v(core_bias) - v(fixed_bias))') from=350n to=400n
.meas tran tail_before avg i(vsense) from=390n to=400n
.meas tran tail_after find i(vsense) at=405n
.meas tran handover_ua param='1e6*(tail_after - tail_before)'

* settled loop
.meas tran amplitude_mv avg par('1000*v(ampl)') from=1300n to=1400n
.meas tran tail_ma avg par('1000*i(vsense)') from=1300n to=1400n
.meas tran core_bias_v avg v(core_bias) from=1300n to=1400n
.meas tran error_pct param='amplitude_mv/8 - 100'

* response to the Rp step
.meas tran final_mv avg par('1000*v(ampl)') from=2300n to=2400n
.meas tran dip_mv min par('1000*v(ampl)') from=1400n to=2400n
.meas tran peak_mv max par('1000*v(ampl)') from=1500n to=2400n
.meas tran late_mv find par('1000*v(ampl)') at=1900n
.meas tran residual_pct param='100*(final_mv - late_mv)/(final_mv - dip_mv)'
.meas tran overshoot_pct param='100*(peak_mv - final_mv)/(final_mv - dip_mv)'
.end
