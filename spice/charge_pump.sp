* charge pump
.subckt charge_pump up upb dn dnb vctrl icp_code1 icp_code0 enable ibias vdd vss

* code and enable gating
xeninvn enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, sized for area
xeninvp enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xenbufn enn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, sized for area
xenbufp enn enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc0nanda c0b icp_code0 c0x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc0nandb c0x enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc0nandc c0b icp_code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc0nandd c0b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc0invn c0n c0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, sized for area
xc0invp c0n c0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc1nanda c1b icp_code1 c1x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc1nandb c1x enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc1nandc c1b icp_code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc1nandd c1b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area
xc1invn c1n c1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, sized for area
xc1invp c1n c1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, sized for area

* NMOS reference, low-voltage cascode
xnrefsw nrefx vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the segment switches' drop
xnref nrefs nh nrefx vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit, 15.5 uA near weak inversion
xnrefc nh ibias nrefs vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode
xnrefr ibias nh vss sky130_fd_pr__res_high_po w=1.41 l=54.75 $ 12.9 kOhm, cascode gate 0.2 V above the source gate
cw_ng ibias vss 5f $ wire estimate
cw_nh nh vss 5f $ wire estimate

* PMOS reference fed by one NMOS unit
xnpsw npx vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on
xnps nps nh npx vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 15.5 uA into the PMOS reference
xnpc pg ibias nps vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ cascode
xprefr ph pg vss sky130_fd_pr__res_high_po w=1.41 l=54.75 $ 12.9 kOhm, cascode gate 0.2 V below the source gate
xprefc ph pg prefs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ unit cascode
xpref prefs ph prefx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ unit, 15.5 uA, long for output resistance; standard PMOS needs 1.1 V of Vsg here
xprefsw prefx vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the segment switches' drop
cw_pg pg vss 5f $ wire estimate
cw_ph ph vss 5f $ wire estimate

* down current: 124 uA always, 62 uA on code0, 124 uA on code1
xdnasw dnax enn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight unit switches, fingers as the reference's
xdna dnas nh dnax vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ eight units
xdnac nout ibias dnas vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ eight unit cascodes
xdnbsw dnbx c0n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four unit switches, fingers as the reference's
xdnb dnbs nh dnbx vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ four units
xdnbc nout ibias dnbs vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ four unit cascodes
xdncsw dncx c1n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight unit switches, fingers as the reference's
xdnc dncs nh dncx vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ eight units
xdncc nout ibias dncs vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ eight unit cascodes

* up current, same segments
xupasw upax enb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight unit switches, fingers as the reference's
xupa upas ph upax vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ eight units
xupac pout pg upas vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ eight unit cascodes
xupbsw upbx c0b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four unit switches, fingers as the reference's
xupb upbs ph upbx vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ four units
xupbc pout pg upbs vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ four unit cascodes
xupcsw upcx c1b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight unit switches, fingers as the reference's
xupc upcs ph upcx vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ eight units
xupcc pout pg upcs vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ eight unit cascodes
cw_pout pout vss 5f $ wire estimate
cw_nout nout vss 5f $ wire estimate

* steering switches
xsupv upv upb pout vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ under 60 mV at 400 uA and 1.71 V
xsupd dummy up pout vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ same as its twin
xsdnv dnv dn nout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ under 60 mV at 400 uA and 1.71 V
xsdnd dummy dnb nout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as its twin

* output isolation while disabled
* With the sources off the steering switches still follow the PFD, and their gate overlap and
* the charge on pout and nout kicked vctrl by 9 to 12 mV against the clamp. These series
* switches open the output while enable is low; in operation they are static and only add a drop.
xisup vctrl enb upv vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as the steering switch, 60 mV at 400 uA
xisdn vctrl enn dnv vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ as the steering switch
cw_upv upv vss 3f $ wire estimate
cw_dnv dnv vss 3f $ wire estimate

* replica buffer holds dummy at vctrl
xbuft buft ph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA tail
xbufi1 bufm dummy buft vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion keeps the input range up to about 1.2 V at 1.71 V
xbufi2 bufo vctrl buft vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched pair
xbufl1 bufm bufm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xbufl2 bufo bufm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xbufcs dummy bufo vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 46 uA at the load's current density
xbufsrc dummy ph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ three units, 46 uA; sources at most this into dummy
xbufcc bufo dummy sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF Miller capacitor
xbufcl dummy vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF holds dummy while the buffer slews
cw_dummy dummy vss 5f $ wire estimate
.ends charge_pump
