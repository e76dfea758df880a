* oscillator supply regulator
.subckt ldo vdd vcore vref vss

* error amplifier bias
xbres vdd nbias vss sky130_fd_pr__res_high_po w=0.69 l=60 $ about 28 kOhm, 40 uA at 1.8 V and tt, self-starting
xbdio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ mirror diode
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.61 pd=18.32 ps=20.61 $ 160 uA, its transconductance into the pass gate sets the rejection at 1 MHz

* error amplifier
* The feedback divider drives the diode side, so the gate rises with vcore.
xinfb side fb tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=12.76 pd=91.6 ps=100.76 $ low threshold leaves the tail room at a 0.75 V input
xinref gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=12.76 pd=91.6 ps=100.76 $ as xinfb
xldside side side vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.525 pd=45.8 ps=51.53 $ mirror load referred to vdd, so the gate follows supply ripple, long for output resistance
xldgate gate side vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.525 pd=45.8 ps=51.53 $ mirror load

* pass device
* Sized to stay out of deep triode at 7.6 mA with 0.21 V across it at 1.71 V and 125 C. Its
* gate capacitance to vdd sets the loop's dominant pole, and its output conductance, near
* 5 mS at the core's current, is what the loop must hold off at 1 MHz.
xpass vcore gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3000 l=0.35 nf=300 ad=435 as=450 pd=3087 ps=3180 $ 10 um fingers, short for a small gate

* feedback divider
xrtop vcore fb vss sky130_fd_pr__res_high_po w=0.69 l=206.5 $ 97 kOhm, 3% short for the amplifier's 10 mV systematic offset
xrbot fb vss vss sky130_fd_pr__res_high_po w=0.69 l=213 $ 100 kOhm, matched to xrtop
xcff vcore fb sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, cancels the input pair's capacitance

* output capacitor
* The series resistor's zero near 8 MHz restores the phase that the output pole takes.
xresr vcore esr vss sky130_fd_pr__res_high_po w=5.73 l=1.6 $ about 100 Ohm with its heads
xco1 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05 $ 17 pF each, twelve plates for 200 pF
xco2 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco3 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco4 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco5 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco6 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco7 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco8 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco9 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco10 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco11 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xco12 esr vss sky130_fd_pr__cap_mim_m3_1 w=92.05 l=92.05
xchf vcore vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF at the core for its second harmonic

xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, holds the input against the gate's ripple through Cgd

cw_gate gate vss 20f $ wire estimate
cw_fb fb vss 5f $ wire estimate
cw_vcore vcore vss 100f $ wire estimate
.ends ldo
