* LC oscillator
.subckt vco outp outn ct vtune vbias_var precharge core_bias cell_bias fixed_bias gm_en3 gm_en2 gm_en1 gm_en0
+ band3 band2 band1 band0 vcore vdd vss
xcoil outp outn ct vss coil
xvaractor outp outn vtune vbias_var precharge vdd vss varactor
xcore outp outn ct core_bias cell_bias fixed_bias gm_en3 gm_en2 gm_en1 gm_en0
+ band3 band2 band1 band0 vcore vdd vss vco_core
.ends vco
