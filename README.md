# alktankclock

alktankclock is transistor-level clocking IP for a system on chip: a 4.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130. It takes a 125 MHz reference, divides the oscillator by 32 in the feedback path, and delivers a 2.0 GHz differential CMOS clock from a CML divide-by-2. The IP runs from 1.8 V, and the oscillator core from 1.5 V, which an on-chip PMOS-pass regulator makes from the bias block's reference.

The oscillator's amplitude is held by two-step negative-Gm calibration. A digital search enables switched negative-Gm unit cells in the core until the peak detector's output exceeds its reference, and then hands the core's tail current to a continuous analog amplitude loop. The hand-over is bumpless because the amplifier follows the search's fixed bias while it is disabled.

## Block diagram

```
 ref_in 125 MHz                                         vdd --> [ldo] --> vcore 1.5 V
   |                                                         vref --^         |
   v      up/dn            icp                vctrl       vtune       v
 [pfd] ---------> [charge_pump] -----> [loop_filter] ---------> [varactor]--+--[vco_core]--[coil]
   ^   wide             ^ cp_enable, icp_code   ^ clamp, vmid_clamp  ^ precharge   ^ band<3:0>
   |    | ^ wide_clear                                                      |    ^ gm_en<3:0>
   |    v |                                                                 |    ^ core_bias
   |  [pll_ctrl: sequencer, gm_search, band_search + lock detector, registers]   |
   |        ^ cmp_out        controls to every block ->         outp/outn <-+    |
   |        |                           [peak_detector] <-- outp/outn            |
   |        |                             | peak, reference, check               |
   |        +-------- [comparator] <------+                                      |
   |                                      +--> [amplitude_amp] --> core_bias ----+
   |
   +-- fdiv <-- [div16_tspc] <-- [cml_to_cmos] <-- Q --[div2_cml]<-- outp/outn
                          clk_out_p/n <-- [cml_to_cmos] <-- I --'
 [bias]: bandgap with start-up and reference good; vmid, vmid_clamp, vbias_var, vset, vref;
         beta multiplier for the block currents; the pump current from vmid over res_high_po
```

Each block is one hand-written subcircuit in `spice/`. `spice/vco.sp` and `spice/pll.sp` only instantiate leaves. The coil is the only ideal element, a pi model whose loss follows the corner's `coil_q`.

| Cell | Ports | Function |
|---|---|---|
| pfd | ref_in fdiv up upb dn dnb wide wide_clear vdd vss | NAND phase-frequency detector with a set-dominant sticky latch for pulses over 0.5 ns, reset overlap near 135 ps at tt |
| charge_pump | up upb dn dnb vctrl icp_code1 icp_code0 enable ibias vdd vss | current steering with a replica buffer, 124 to 310 µA (code 1, 186 µA, in use), output opened while enable is low |
| loop_filter | vctrl vtune clamp vmid vdd vss | R1 3.9 kΩ, C1 68 pF, C2 0.6 pF, R3 500 Ω, clamp to the buffered vmid |
| coil | outp outn ct vss | 1.5 nH differential pi model with centre tap |
| varactor | outp outn vtune vbias_var precharge vdd vss | cap_var_lvt pair, wells on vtune, gates AC-coupled and biased from vbias_var through 0.5 MΩ, precharged while the core is off |
| vco_core | outp outn ct core_bias cell_bias fixed_bias gm_en3..0 band3..0 vcore vdd vss | NMOS cross-coupled pair, PMOS tail (2.8 mA during the search), four 0.6 mA Gm cells, 4-bit MIM bank |
| peak_detector | outp outn ct sel_check vset peak reference check cmp_ref ibias vdd vss | crest followers against a trough hold node, so it reads the differential amplitude; tracking replicas; set value 2·vset, 90% check tap |
| comparator | inp inn clk out vdd vss | StrongARM latch with SR latch |
| amplitude_amp | peak reference enable fixed_bias core_bias ibias vdd vss | two-stage amplifier that follows fixed_bias while disabled |
| div2_cml | inp inn i_p i_n q_p q_n ibias vdd vss | master-slave CML divider, AC-coupled clock |
| cml_to_cmos | inp inn outp outn vdd vss | differential amplifier and self-biased inverters |
| div16_tspc | clk fdiv vdd vss | four TSPC toggle stages |
| ldo | vdd vcore vref vss | PMOS-pass regulator, 2·vref trimmed for the amplifier's offset, 200 pF MIM output capacitor behind 100 Ω for the loop's zero, 0.2 mA quiescent |
| bias | ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref ref_good core_enable vdd vss | bandgap on the kit's PNP with start-up and a reference-good comparator; vmid 0.85 V, vbias_var vmid + 0.3 V, vset 0.4 V and vref 0.75 V, each filtered by two poles near 100 kHz; vmid_clamp from its own buffer; the core and cell sinks off while core_enable is low |

The calibration logic (`rtl/`) is synthesisable SystemVerilog on the reference clock: `pll_ctrl` with its `sequencer`, `gm_search`, `band_search` (which holds `lock_detector`) and `registers`. The calibration sequence, the ports and the registers are in `doc/logic.md`, and the lock detector in `doc/lock_detector.md`. In the transistor loop bench the lock detector alone is co-simulated through d_cosim and Icarus. The amplitude bench co-simulates `pll_ctrl` from its reset.

## Results

Every figure in this section names its run. The table of rows below is generated by `doc/datasheet_table.py` from the spec folders of one whole sign-off run (`make datasheet`), and is the same table as the datasheet's, so it must not be edited by hand. Its source column says what was simulated: "schematic, vco_core extracted" is a bench with every block on its schematic and the drawn core's extraction (merged-finger netlist, wiring capacitance from Magic), "schematic" a bench without the core, "model" the phase-domain model fitted from block benches at the corner, "extracted layout" the drawn core's own row, and "RTL, no transistor" the logic's benches and flow.

<!-- table: generated by doc/datasheet_table.py from the clean-clone CI run of c2e84fc on 2026-12-25 (SIGNOFF OPEN, 3,890 s); do not edit -->
Generated by `doc/datasheet_table.py` from the clean-clone CI run of c2e84fc on 2026-12-25 (SIGNOFF OPEN, 3,890 s).

| Row | What it is | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| band_low | lowest frequency that any band reaches, VCO bench (extracted core once drawn) | at most 3.9 GHz | 3.409 | 3.384 | 3.439 | schematic, vco_core extracted |
| band_high | highest frequency that any band reaches, VCO bench (extracted core once drawn) | at least 4.1 GHz | 4.533 | 4.565 | 4.454 | schematic, vco_core extracted |
| band_overlap | smallest overlap of adjacent bands, as a share of the step between them | at least 20 % | 875.2 | 630.9 | 1095 | schematic, vco_core extracted |
| amplitude | differential amplitude after the Gm search and the amplitude loop, against the set value, transistors | -10 to 10 % | -1.239 to 7.789 | -2.353 to 6.658 | -0.987 to 8.119 | schematic, vco_core extracted |
| reference_spur | pump and detector bench with the VCO's gain, no trim | at most -40 dBc | -69.25 | -78.2 | -64.39 | schematic, vco_core extracted |
| bandwidth | open-loop unity-gain frequency, model | 2.1 to 3.9 MHz | 3.173 | 2.312 | 2.788 | model |
| phase_margin | phase margin at the unity-gain frequency, model | at least 50 ° | 62.04 | 65.85 | 59.81 | model |
| random_jitter | integrated from 10 kHz to 40 MHz, an estimate from .noise and impulse sensitivity, bench noise at tt | at most 1.5 ps rms | 0.4567 | not required | not required | model |
| no_slip_heating | cycle slips, calibrated at -40 C, codes frozen, heated at 2 C/ms to 125 C, model | at most 0 | 0 | 0 | 0 | model |
| no_slip_cooling | cycle slips, calibrated at 125 C, codes frozen, cooled at 2 C/ms to -40 C, model | at most 0 | 0 | 0 | 0 | model |
| regulator_psrr | supply ripple rejection at 1 MHz with the oscillator's load, transistors | at least 30 dB | not required | 39.77 | not required | schematic, vco_core extracted |
| power | whole IP in lock, from the 1.8 V supply, transistors | at most 36 mW | 17.28 | not required | not required | schematic, vco_core extracted |
| lock_typical | largest phase error over the last ten reference cycles, whole loop on transistors | at most 50 ps | 4.61 | not required | not required | schematic, vco_core extracted |
| lock_detect_typical | lock detector asserted through the last ten reference cycles, co-simulated logic | at least 1 | 1 | not required | not required | schematic, vco_core extracted |
| lock | largest phase error over the last ten reference cycles, whole loop on transistors | at most 50 ps | 4.61 | 21.34 | 4.286 | schematic, vco_core extracted |
| lock_detect | lock detector asserted through the last ten reference cycles, co-simulated logic | at least 1 | 1 | 1 | 1 | schematic, vco_core extracted |
| model_agreement | largest difference of the model's phase-step response from the transistors', as a share of the step | at most 20 % | 5.89 | 6.18 | 8.33 | model and transistors |
| logic_bench | failed cases of the self-checking bench | at most 0 | 0 | not required | not required | RTL, no transistor |
| logic_cases | cases run, one of them a calibration that can't succeed | at least 6 | 9 | not required | not required | RTL, no transistor |
| logic_reset | output bits that are unknown after reset | at most 0 | 0 | not required | not required | RTL, no transistor |
| flow_routed | violations after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 | not required | not required | RTL, no transistor |
| flow_slack_slow | worst setup or hold slack at the slow corner with a 5% derate | at least 0 ns | 0.1895 | not required | not required | RTL, no transistor |
| flow_slack_fast | worst setup or hold slack at the fast corner with a 5% derate | at least 0 ns | 0.104 | not required | not required | RTL, no transistor |
| phase_noise | VCO phase noise at 1 MHz offset, an estimate | at most -110 dBc/Hz, stretch | -99.99 (missed) | not required | not required | model |
| cold_start | cold start through both calibrations to lock, model with the logic | at most 40 µs, stretch | 33.83 | 33.63 | 33.42 | model |
| loop_gain_step | the model's oscillator gain above the gates' pole against a 60 mV vtune step on the oscillating tank at the lock point | -2 to 2 % | -0.1557 | 0.1275 | -0.8218 | model |
| gm_search_stops | Gm search at band 8 with vctrl at vmid stops with the differential peak at 800 mV or more (1 = yes), real bias and loads | at least 1 | 1 | 1 | 1 | schematic, vco_core extracted |
| gm_cells_typical | cells enabled when the Gm search stops | 1 to 3 | 2 | not required | not required | schematic, vco_core extracted |
| gm_spare_fast | cells left off when the Gm search stops | at least 1 | not required | not required | 3 | schematic, vco_core extracted |
| gate_bias_noise | phase noise at 1 MHz from the varactor gates' bias network and the bias block, .noise times Kvco at the lock point | at most -115 dBc/Hz | -116.9 | -119.7 | -116.6 | schematic, vco_core extracted |
| band_step | largest step between adjacent bands at vmid | at most 90 MHz | 52.27 | 65.29 | 41.15 | schematic, vco_core extracted |
| tuning_down | f(vmid) - f(0.45 V) on the band nearest 4.0 GHz, the temperature budget's need | at least 145 MHz | 248.1 | 269.1 | 178.7 | schematic, vco_core extracted |
| tuning_up | f(1.25 V) - f(vmid) on the band nearest 4.0 GHz, the temperature budget's need | at least 145 MHz | 281.4 | 166.6 | 377.5 | schematic, vco_core extracted |
| regulator_output | vcore at the calibration's typical load (search current and one cell), reference from the bias block | 1.47 to 1.53 V | 1.512 | 1.505 | 1.51 | schematic, vco_core extracted |
| regulator_dropout | fall of vcore from its value at the corner's supply and typical load to 1.71 V and 7.6 mA | at most 15 mV | 4.895 | 3.081 | 5.588 | schematic, vco_core extracted |
| regulator_margin | smallest phase margin of the regulator's loop at 1.5 mA, the typical load and 7.6 mA | at least 45 ° | 64.02 | 75.78 | 59.66 | schematic, vco_core extracted |
| regulator_cell_step | largest dip of vcore when one Gm cell switches on at the typical load | at most 50 mV | 32.83 | 32.26 | 30.44 | schematic, vco_core extracted |
| wide_flag_short | wide flag stays clear with fdiv lagging by 0.2 ns (1 = set), PFD loaded by the pump | at most 0 | 0 | 0 | 0 | schematic |
| wide_flag_long | wide flag set and held with fdiv lagging by 1 ns and no clear | at least 1 | 1 | 1 | 1 | schematic |
| wide_flag_sticky | wide flag high at every falling reference edge with a 1 ns lag and wide_clear in every low half | at least 1 | 1 | 1 | 1 | schematic |
| wide_flag_sticky_lead | as wide_flag_sticky with fdiv leading by 1 ns | at least 1 | 1 | 1 | 1 | schematic |
| wide_flag_cleared | flag cleared once the error has fallen to 0.2 ns | at most 0 | 0 | 0 | 0 | schematic |
| pfd_reset_overlap | up and dn overlap at zero phase error, about 150 ps planned | at most 200 ps | 136.3 | 173.2 | 95.53 | schematic |
| pfd_pulse_height | smallest swing of up, dn, upb and dnb at zero phase error, as a share of the supply, PFD loaded by the pump | at least 95 % | 99.8 | 98.76 | 98.97 | schematic |
| pump_off_clamped | largest \|vctrl - vmid\| 2.0 to 2.5 us after the clamp closed on vctrl at 0.2 V, pump disabled, reference 125 MHz against fdiv 135 MHz | at most 5 mV | 0.471 | 1.025 | 0.3762 | schematic |
| clamp_vmid_hold | largest deviation of vmid from its settled value while the clamp pulls the filter up from 0.2 V | at most 5 mV | 0.6491 | 0.5518 | 0.7591 | schematic |
| clamp_settle | largest deviation of vmid_clamp from its settled value 0.5 to 2.5 us after the clamp closes on vctrl at 0.2 V | at most 5 mV | 1.938 | 2.579 | 1.179 | schematic |
| bias_line | worst deviation of vmid, vbias_var, vset and vref from their values at 1.8 V over vdd 1.71 to 1.89 V | at most 1 % | 0.1887 | 0.2028 | 0.1964 | schematic |
| bias_psrr | smallest rejection of 1 MHz ripple on vdd at vmid, vbias_var, vset and vref, AC | at least 30 dB | 43.12 | 43.62 | 42.38 | schematic |
| bias_settle | last time any output is more than 1% from its settled value after a 1 us vdd ramp; the sequencer starts the core at reference good plus its default bias wait of 8.06 us | at most 20 µs | 10.61 | 14.2 | 7.894 | schematic |
| bias_start_fast | reference good high at the end of the bias wait after a 1 us vdd ramp (1 = high) | at least 1 | 1 | 1 | 1 | schematic |
| bias_start_slow | reference good high at the end of the bias wait after a 100 us vdd ramp (1 = high) | at least 1 | 1 | 1 | 1 | schematic |
| bias_good_level | vmid at the rising edge of reference good, as a share of its settled value | at least 80 % | 88.27 | 84.23 | 92.62 | schematic |
| bias_core_off | fixed_bias and cell_bias sink currents with core_enable low | at most 0.1 µA | 4.023e-06 | 0.0004215 | 1.578e-06 | schematic |
| bias_cell | cell_bias sink current into a PMOS diode on vcore, 60 uA for 0.6 mA cells at 1:10 | 54 to 66 µA | 60.27 | 61.17 | 61.86 | schematic |
| bias_fixed | fixed_bias sink current into a PMOS diode on vcore, 28 uA for the 2.8 mA search core at 1:100 | 25.2 to 30.8 µA | 28.04 | 28.42 | 28.86 | schematic |
| pump_mismatch | worst up/down mismatch at code 1, the loop's, fed by the bias block's ibias_cp, over vctrl 0.45 to 1.25 V | at most 5 % | 0.6711 | 2.065 | 0.8916 | schematic |
| bias_start | divider bias current after vdd ramps from 0 in 1 us, beta multiplier with start-up | 90 to 110 µA | 100.6 | 102.2 | 103.4 | schematic |
| amplitude_pass | the logic's pass test on the check tap flags no calibration failure, from reset on transistors | at least 1 | 1 | 1 | 1 | schematic, vco_core extracted |
| amplitude_tail_step | core tail current 5 ns after amp_enable minus its mean over 10 ns before, from reset on transistors | -100 to 100 µA | -17.33 to 14.78 | -20.2 to 20.99 | 32.49 to 58.27 | schematic, vco_core extracted |
| amplitude_drift | settled peak over the last 16 reference cycles before the check against the 16 before them, from reset on transistors | -0.5 to 0.5 % | -0.014 to 0.016 | -0.291 to -0.024 | 0.015 to 0.061 | schematic, vco_core extracted |
| amplitude_core_start (pending: the core's tail reaches the search current 16 to 19 reference cycles after core_enable at tt and 22 to 26 at ss_hot (12 to 14 at ff_cold) with core_bias tied to fixed_bias) | reference cycles from core_enable until the core's tail is within 2% of the search current, from reset on transistors | at most 16 cycles | 16 to 19 (missed) | 22 to 26 (missed) | 12 to 14 | schematic, vco_core extracted |
| detector_tracking | amplitude at which peak equals reference, against the set value from vset, 4 GHz sine drive | -2 to 2 % | 0.5172 to 0.5851 | 0.0952 to 0.1891 | 0.9832 to 1.027 | schematic |
| detector_tank_tracking | differential peak of outp - outn at which peak equals reference on the oscillating tank (band 8, vtune at vmid, real bias), against twice vset | -2 to 2 % | 0.08286 to 0.2821 | -0.8598 to -0.6093 | 1.046 to 1.219 | schematic, vco_core extracted |
| detector_harmonic | balance shift from a common-mode second harmonic that puts a crest at 0.925 of the half amplitude above the mean, 4 GHz sine drive | -0.5 to 0.5 % | -0.2792 to -0.1762 | -0.2623 to -0.1627 | -0.2891 to -0.1908 | schematic |
| detector_check | the check tap balances at a lower amplitude than the reference (1 = yes) | at least 1 | 1 | 1 | 1 | schematic |
| comparator_resolution | wrong decisions at +/-2 and +/-1 mV around 0.31 to 0.47 V | at most 0 | 0 | 0 | 0 | schematic |
| amplifier_follow | core_bias minus fixed_bias with enable low | -5 to 5 mV | -0.02295 | -8.45e-05 | -0.05539 | schematic |
| amplitude_loop_margin | phase margin of the amplitude loop, linear stand-in for the oscillator inside the bench | at least 60 ° | 72.9 | 78.17 | 65.48 | schematic |
| amplitude_handover | tail current change 5 ns after enable, stand-in oscillator inside the bench | -100 to 100 µA | -15.2 | -36.31 | 23.89 | schematic |
| div2_range | CML divider divides at 3.3, 4.0 and 4.8 GHz, loaded by both converters | at most 0 | 0 | 0 | 0 | schematic |
| div2_range_low_amplitude | CML divider divides from 3.3 to 4.8 GHz at 0.36 V a side (0.9 times the set amplitude), fed by the bias block, loaded by both converters | at most 0 | 0 | 0 | 0 | schematic |
| clk_out_duty | single-ended duty cycle of clk_out_p with 100 fF, from a 4.0 GHz tank sine | 45 to 55 % | 48.52 | 50.66 | 47.52 | schematic |
| feedback_division | tank frequency over fdiv, no reset | 31.9 to 32.1 | 32 | 32.01 | 32 | schematic |
| tspc_speed | highest clock of 2.0 to 4.0 GHz in 0.5 GHz steps that the TSPC divider follows | at least 2.5 GHz | 4 | 3.5 | 4 | schematic |
| cosim_lock | lock detector asserts with fdiv on the reference edge and the wide flag clear | at least 1 | 1 | not required | not required | RTL, no transistor |
| cosim_no_lock_with_wide | lock detector stays low with the wide flag set every cycle | at most 0 | 0 | not required | not required | RTL, no transistor |
| cosim_clear_each_cycle | one wide_clear pulse per reference cycle over 20 cycles | exactly 20 | 20 | not required | not required | RTL, no transistor |
| core_top_band | frequency of band 0 with the coil's pi model and the varactor at the top of the control window, drawn core extracted | at least 4.1 GHz | 4.609 | 4.668 | 4.512 | extracted layout |
<!-- end of table -->

The run is the clean-clone run of `.ci/run` of commit c2e84fc on 2026-12-25, with an empty HOME on this machine's 8 cores, under the CPU profile of each tool's processes. It ended in 3,890 s. The IP's spec check passed 75 of its 76 items in 3,668 s and gave SIGNOFF OPEN, and its four faults were caught in 177 s. The one open item is the own row amplitude_core_start, which stands in `signoff/pending`. The drawn core's configuration gave SIGNOFF PASS (drc, lvs, core_top_band and the missing_contact fault) on one core beside it. The stretch row phase_noise is missed; signoff prints a missed stretch row as a note, and it stands in `signoff/pending`. CI's time by bench is in the section on CI time below.

Further figures of the same run, which no row judges:

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| vctrl at the pump's enable minus settled vctrl (mV) | 0.9 | 0.7 | -2.3 | loop bench, after the preset's correction |
| vcore in lock, cycles 90 to 99 (V) | 1.5114 | 1.5037 | 1.5100 | loop bench, from the regulator |
| Calibration state of the loop run: band, Gm code | 4, 3 | 6, 7 | 1, 1 | loop bench's trials |
| 100-cycle run: steps, CPU minutes | 184,481, 24.9 | 180,355, 25.1 | 195,910, 27.7 | loop bench on 507 transistors at xtrtol 5, beside the rest of CI |
| Kvco and C3 at the lock point (MHz/V, pF) | 971, 2.19 | 689, 1.58 | 995, 2.58 | oscillator bench, C3 from the varactor on the bias block |
| Gain with the gates free, gates' share of a vtune step, the same on a resting tank (MHz/V, %, %) | 907, 7.1, 13.8 | 645, 6.0, 8.9 | 789, 16.6, 18.9 | model bench, a ±30 mV step on the oscillating tank at the lock voltage, search state |
| Pump current at the lock voltage, code 1 (µA) | 189.3 | 159.0 | 224.5 | model bench, fed by the bias block |
| Gm code at the end of the search, samples 1 to 5 | 7, 7, 7, 3, 3 | 15 each | 3, 3, 3, 1, 1 | amplitude bench, fixed seeds |
| Core current after the amplitude loop, samples (mA) | 2.56 to 3.09 | 2.56 to 2.96 | 2.41 to 3.08 | amplitude bench, 1.5 to 4.5 by the plan |
| Core start, samples (reference cycles to within 2% of the search current) | 16 to 19 | 22 to 26 | 12 to 14 | amplitude bench, at most 16 (own row, in `signoff/pending`) |
| vcore in the amplitude samples (V) | 1.469 to 1.591 | 1.461 to 1.581 | 1.468 to 1.590 | amplitude bench, the kit's mismatch on every device, the bias block and the regulator included |
| Logic: cells, area, power | 1,561, 13,128 µm², 3.71 mW | | | flow bench, ORFS's own report (RTL, no transistor), clean-clone CI run of 30fcceb |

With the kit's mismatch on every device, vcore spreads over ±65 mV in the amplitude samples, against 1.505 to 1.512 V without it. The amplitude still holds in every sample, but the spread is wider than the regulator's own output row (1.47 to 1.53 V, judged without mismatch), and whether it comes from the bandgap's vref or from the regulator's amplifier has not been split; it stands in `signoff/pending`.

The oscillator's rows moved with the drawing: the top of the range fell by about 7% on the first extraction, so the fixed capacitor was cut (see the drawn core's section and `doc/notes/`), after which the bands span 3.38 to 4.57 GHz against 3.32 to 4.54 GHz on the schematic. The amplitude amplifier was redesigned for a low input offset (`doc/notes/amplitude-amplifier-offset.md`), which brought the fifteen amplitude samples from up to +20.7% to within ±10%; what is left of the spread is the peak detector's. CI's wall time was cut without easing a check (`doc/notes/ci-wall-time.md`), and every run of the loop's deck keeps only the vectors that it writes, since four 100-cycle runs of over 4 GB each ran the machine out of memory (`doc/notes/loop-memory.md`).

The oscillator's gain at the lock point is 691 to 993 MHz/V over the corners on the extracted core, well above the plan's 500 MHz/V, because the varactor was enlarged by a fifth and its gates biased 0.3 V above vmid for the tuning rows. Icp·R1 is held by the reference, and pump code 1 (186 µA at tt) puts the loop's crossing near 3.2 MHz at tt, with the signed-off corners and the corner crossings 8% or more inside the bandwidth row's limits in the model bench's runs of `doc/notes/model-gate-share.md`. The model takes the oscillator's gain above the gates' bias pole from a vtune step on the oscillating tank, where the tank's common mode moves against vtune and the gates follow less of the step than on a resting tank. The largest share of the random-jitter estimate is the bias block's noise that the core's tail mirrors onto the tank's common mode, and it also sets the oscillator's phase noise at 1 MHz, which misses the stretch row by 10 dB. The sinks' gate is filtered at 160 kHz, which brought the estimate down from 1.73 ps. The noise budget and its figures by source are in `doc/notes/noise-budget.md`.

![Lock transient](doc/lock_transient.png)

The plot shows the phase error and vctrl of the typical-corner lock run on the extracted core, with the regulator feeding it, against reference cycles, with vctrl sampled at each reference edge, from the loop bench's cycle table in the clean-clone CI run of c2e84fc. It is generated by `benches/plot_lock.py` from the cycle table that the loop bench writes (`make plot` after `make`, or `make plots RUN=SPEC_FOLDER` for every plot from one run).

![Tuning curves](doc/tuning_curves.png)

The plot shows the frequency of every band at vtune 0.45 V, vmid and 1.25 V on the extracted core at tt, with the real bias and loads, from the vco bench's `tuning.csv` (the divider's two converters left out of that sweep) in the clean-clone CI run of c2e84fc. It is generated by `benches/plot_tuning.py` (`make tuning-plot`).

![Phase noise by source](doc/phase_noise.png)

The plot shows the estimated phase noise at the oscillator by source at tt, closed loop, with the free-running oscillator dashed, from the noise bench at tt in the clean-clone CI run of c2e84fc (an estimate from .noise and impulse sensitivity, on the extracted core). It is generated by `benches/plot_phase_noise.py` from that run's `noise_spectra.csv` (`make noise-plot`).

## CI time

`.ci/run` took 65 and 70 minutes in two clean-clone runs of this version on this machine's 8 cores (c2e84fc, and 07e613d beside a copy of the locked limits, with the same decks and figures), and its runs fill every core, so its time is about its CPU minutes over eight. The table gives the CPU minutes of the tools' own processes (ngspice, vvp, yosys, openroad, magic, netgen, klayout) by bench and corner in the clean-clone run of c2e84fc on 2026-12-25, summed from the report of the project's CPU profiler over that run, against each bench's budget in the architecture's CI budget. It ended in 3,890 s with 458.1 CPU minutes in all: 3,668 s for the IP's spec check, 177 s for its four faults, and under a minute for pytest and the drawn core's build before them. Python around the tools (the numba model, cocotb) is not counted, and a run shorter than the profiler's 10 s sampling reads low, so the PFD's decks and the dividers' benches read near zero.

| Bench | tt | ss_hot | ff_cold | Budget | Within |
|---|---|---|---|---|---|
| amplitude (5 samples a corner) | 59.0 | 59.7 | 56.3 | 8 a sample | no, 10.8 to 12.6 a sample |
| loop | 37.0 | 36.9 | 40.6 | 30 a corner, the 100-cycle run 20 | no, the 100-cycle run 24.9 to 27.7 |
| detector_tank, detector | 15.5, 2.8 | 14.8, 2.8 | 16.0, 2.6 | 15 a corner for both | no |
| plant | 9.3 | 9.7 | 8.2 | 8 a corner | no |
| spur | 3.6 | 3.3 | 4.4 | 4 a corner | no at ff_cold |
| pfd and its five wide-flag decks, pump_off, pump, bias, comparator, amplitude_loop, ldo | 6.0 | 5.0 | 6.6 | 10 a corner in all | yes |
| vco | 4.8 | 4.5 | 5.6 | 5 a corner | no at ff_cold |
| oscillator | 3.8 | 3.1 | 3.5 | 5 a corner | yes |
| noise | 12.3 | | | 15 | yes |
| model | 2.2 | 2.3 | 2.4 | 3 a corner | yes |
| dividers (4 benches) | 0.2 | 0.1 | 0.2 | 5 a corner in all | yes |
| logic, reset, flow, the drawn core's layout and extraction | 6.3 | | | 10 | yes |
| faults (4) | 6.6 in all | | | 25, under 8 minutes of wall | yes, 177 s |

The largest parts are the fifteen amplitude samples and the loop's three runs. Each sample simulates about 1.8 µs, with the core start's wait of 42 reference cycles and the hand-over's of 100 sized from the measured settling (`doc/notes/amplitude-waits.md`); what is left is mostly the Gm search's steps. The loop's 100-cycle run at xtrtol 5 is within 5% of the points that its 5 ps largest step sets, and its trials, its 55.5 ns preset run and the model's block runs take the other 12 to 13 minutes. The vtune step on the oscillating tank, two 40 ns oscillator runs, is part of the model, plant, noise and loop benches at each corner, and it took the model bench from 1.4 to 1.7 CPU minutes a corner in the run of 97748d8 to 2.2 to 2.4. The benches over budget stand in `signoff/pending`, and the steps taken are in `doc/notes/ci-wall-time.md`.

## Getting started

You need the `signoff` command (the project's sign-off tool), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen and KLayout (which signoff runs for the drawn core's checks), the SKY130 PDK under `$PDK_ROOT`, OpenROAD's stock flow under `$FLOW_HOME` with Yosys and OpenROAD, and Python 3 with the packages in `requirements.txt`. On a fresh machine of this kind, run:

    python3 -m pip install -r requirements.txt
    make          # the main job: the whole loop on transistors locking at the typical corner
    make test     # the pytest tests, the drawn core's layout, then signoff run on each configuration in signoff/

`make` builds the drawn core (`make layout`) and runs `signoff sim signoff/alktankclock.toml loop --corner tt`. `make test` runs every bench at every corner that a row needs and prints the verdict; it runs the drawn core's configuration on one core beside the IP's. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

To rerun one bench while you design, use `signoff sim signoff/alktankclock.toml BENCH --corner tt`. The development runs of the loop, with the oscillator and dividers behavioural from a cut point on, are `make development CUT=vco` (or `div2`, `buffer`, `div16`), which runs `benches/development.toml`. They are not signed off.

`make flow` runs the logic's OpenROAD flow into `build/flow`. `make plots RUN=SPEC_FOLDER` redraws every plot of the datasheet from one whole run's spec folder, and `make datasheet RUN=SPEC_FOLDER RUN_NAME="..."` regenerates the datasheet's table of rows from it (`doc/datasheet.md`).

`make crossings` runs each block's shortest bench at the four corner crossings outside CI (`benches/crossings.toml`), and `python3 benches/crossings_report.py VALUES_CSV doc/crossings.md` writes the record from that run's `values.csv`. `make noise-plot` redraws the phase-noise plot from a typical-corner noise run, `make tuning-plot` the tuning curves from a typical-corner vco run, and `make layout-plot` the picture of the drawn core.

## The drawn core

vco_core is the one drawn block. `layout/vco_core.py` draws it with gdstk, and `make layout` writes `build/gds/vco_core.gds`, extracts it with Magic through `signoff extract` (capacitance only, `layout/extract.toml`), and merges the extraction's parallel fingers into multi-finger devices with `layout/merge_fingers.py`. The cell is 79.6 by 134.1 µm (10,678 µm²).

![vco_core layout](doc/vco_core_layout.png)

The picture is drawn from the GDS of 22d61c4 by `layout/plot_layout.py` (`make layout-plot`). The coil's ports (outp, outn, ct) are at the top edge, and outp and outn run down the cell on 4 µm met5 spines over the bank. The cross-coupled pair is a common-centroid array (ABBABAAB) with a shorted dummy at each end, gates strapped top and bottom, inside its own substrate guard ring. The four Gm cells sit two on each side of the tank's axis, the right pair drawn as the mirror of the left. The bank is built from 5.6 µm unit MIM capacitors in groups of 1, 2, 4 and 8 a side, mirrored about the axis, with each bit's switch, bias resistors and inverter on the axis. The PMOS tails, replicas and switches share an n-well on vcore, and each inverter has a small well on vdd. vss is the only net that taps the substrate.

The drawn core has its own configuration, `signoff/vco_core.toml` (kind analog, with its locked limits). It requires zero errors from Magic's full rules and the kit's KLayout deck, and an LVS match from netgen (62 devices and 17 ports). Its one row, core_top_band, comes from the `core` bench: band 0, the coil's pi model and the varactor with its wells at 1.25 V, every Gm cell on and the tails fed from ideal 28 and 60 µA replica sinks. Its fault, `missing_contact`, leaves out the via from xpad's bottom plate to outn and must fail LVS.

The extraction adds 141 fF of wiring on outp, 140 fF on outn and 165 fF on ct (1,160 fF in all). Magic gives each finger its own device, 381 MOSFETs where the schematic has 50. The merged netlist keeps every wiring capacitor and the junction areas that Magic assigned, and ngspice runs the core bench at tt on it in 1.3 s of CPU against 11.1 s on Magic's netlist, with the frequency within 0.04% (4.6090 against 4.6071 GHz). signoff checks it against the schematic and simulates it as the core's extraction in every bench of `signoff/alktankclock.toml` that holds the core: loop, model, spur, vco, amplitude and detector_tank.

## The regulator

`spice/ldo.sp` makes vcore from vdd with a PMOS pass device (3000/0.35 µm, low threshold) driven by a five-transistor error amplifier (160 µA, low-threshold NMOS inputs, mirror loads on vdd). The amplifier compares vref (0.75 V from the bias block's bandgap, filtered at about 100 kHz) with half of vcore. The divider's top resistor is 3% short, which takes out the amplifier's systematic offset of about 10 mV at the input, so vcore sits at 1.505 to 1.512 V at the three sign-off corners. The output capacitor is twelve 17 pF MIM plates behind about 100 Ω, whose zero near 8 MHz restores the loop's phase, with 4 pF directly on vcore for the core's second harmonic. The pass gate's own capacitance is the dominant pole. The amplifier's loads are referred to vdd, so the gate follows the supply's ripple, and what the loop must cancel is the ripple that the pass device's output conductance (about 5 mS at 0.21 V across it) lets through. The design steps are in `doc/notes/regulator-ripple-rejection.md`.

The `ldo` bench (`benches/ldo.sp`) feeds the regulator and the whole bias block from one supply with 1 MHz ripple, so the ripple reaches vref through the bias block's own divider and filter. The load is the extracted core and its coil at band 8 with one Gm cell on and the amplitude amplifier following fixed_bias, the calibration's state during the Gm search. The bench shorts the tank, so the core draws its DC current without oscillating, and leaves out the varactor, which has no path to vcore but through the tank and whose model overflows in this bench's operating points. The loop gain is measured by breaking the reference input and taking the divider's response. A current load beside the core sets the load range (1.5 mA with the core off, 7.6 mA with it on).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Rejection of 1 MHz ripple on vdd and the bias block (dB) | 46.5 | 40.2 | 42.8 | at least 30 at ss_hot |
| vcore at the Gm search's load (V) | 1.512 | 1.505 | 1.510 | 1.47 to 1.53 (own) |
| Fall of vcore at 1.71 V and 7.6 mA (mV) | 4.9 | 3.1 | 5.6 | at most 15 (own) |
| Smallest phase margin, 1.5 mA to 7.6 mA (°) | 61.2 | 69.9 | 57.9 | at least 45 (own) |
| Dip of vcore when one Gm cell switches on (mV) | 34.4 | 33.7 | 32.0 | at most 50 (own) |
| vcore with the core off (V) | 1.560 | 1.671 | 1.529 | |

These figures come from the ldo bench in the clean-clone CI run of 30fcceb, with the regulator, the bias block and the amplifier on their schematics and the core extracted. Since that commit the bench sets its current load again at 1.71 V, where the core draws less; before, the load there was 7.42 mA at ff_cold and the fall 5.5 mV.

With the core off, nothing but the divider's 7.5 µA loads the regulator, and at 125 °C the pass device's leakage lifts vcore, to 1.67 V at ss_hot. At the fast corner and 125 °C the leakage also exceeds the core's lighter loads, so vcore sits above its set level with the core running and rises to the supply with the core off. The core pulls it back once it is enabled. The regulator draws about 0.2 mA of its own from vdd. It is placed in `spice/pll.sp`, so it feeds the core in the loop and amplitude benches. The oscillator's block benches (vco, spur, detector_tank, model) still feed the core from the corner's bench supply (1.425, 1.5 and 1.575 V), which brackets the regulator's output, and the loop bench measures the blocks for its model on the regulator's output at its corner. Both are listed in `signoff/pending`, with the regulator's noise, which the noise budget leaves out.

## The logic's flow

`flow/run.sh` runs the stock OpenROAD flow (ORFS, under `$FLOW_HOME`) on `pll_ctrl` for sky130hd into a folder of its own (`make flow` uses `build/flow`). `flow/config.mk` sets the slow and fast corners with their Liberty files and 0.1 ns of setup and hold margin, and skips the flow's repair after the clock tree in favour of its own step (`flow/post_cts.tcl`), as `signoff help closing` describes. `flow/constraint.sdc` clocks `ref_in` at 8.0 ns and `fdiv` at 6.4 ns, derates every delay by 5%, and bounds the synchronised inputs and the Gray count's crossing. The flow's `make lvs` fails as installed on this machine, so the script stops at the final report. The `flow` bench (`benches/flow.py`) runs the script, reads the routing violations from the detailed router's report, and times `6_final.odb` with its parasitics in OpenSTA with each corner's Liberty alone, since the flow's final report merges the two corners.

| Figure | Value | Limit |
|---|---|---|
| Violations after detailed routing | 0 | 0 |
| Worst setup or hold slack, slow corner (ns) | 0.273 | at least 0 |
| Worst setup or hold slack, fast corner (ns) | 0.099 | at least 0 |
| Cells, tap cells included | 1,561 | |
| Area (µm²) | 13,128 | |
| Power, the flow's default activity at the fast corner (mW) | 3.71 | |

These figures come from the flow bench in the clean-clone CI run of 30fcceb: the logic through ORFS, timed in OpenSTA on the kit's Liberty, with no transistor simulated.

The first run missed the slow corner by 0.61 ns in `band_search`, through the Gray count's decode, the window's difference and the band choice, so the decoded count and the difference are now registered (`doc/notes/flow-slow-corner-slack.md`).

## The loop bench

`benches/loop.py` first finds the calibration state with 12 ns runs of the whole deck with the pump off and the filter preset: the smallest Gm code that gives at least 800 mV differential peak with the 2.8 mA search core (the Gm search's rule), the band nearest 4.0 GHz from two trials at vmid and a line through 1/f² against the bank code, and the lock voltage by a secant search on the vtune measured in each run, which stops when a trial lies within 1.5 MHz of 4.0 GHz. C1, vctrl and vtune are preset to that voltage, and the varactor's gates to the level that keeps their mean at rest once the tank swings; the gates' preset is held through the secant's trials. The deck starts from the bias block's own operating point, which the whole deck does not find from the default guess at ff_cold.

The 12 ns trials read the oscillator before vtune has recovered from the oscillation's start, so a 55.5 ns run with the pump off follows: from four divider edges after 23 ns it finds the frequency that the oscillator settles to, corrects the preset by what is left over the gain between the last two trials, and predicts the divider's edges. The whole run stops once, about 12 ns before the step. There the control script reads its own divider edges, places the reference 1 ns ahead of the first divider edge after 80 ns, moves the extra reference pulse, the pump's enable and the lock detector's reset with it, and pulls C1's node and vctrl by the last fraction of a millivolt through a servo that conducts for 2.5 ns (a bench stand-in, listed in `signoff/pending`), then resumes. The whole run checks its own first cycle: when the reference does not lead the first divider edge by the 1 ns step within 2%, the reference is moved and the whole deck runs once more (`whole_runs`), and the bench fails when the error is not within 10% of the step (`first_error_ps`). The loop's decks run at `xtrtol=5`, since ngspice otherwise cuts trtol to 1 for the whole deck because of the co-simulated lock detector (`doc/notes/loop-xtrtol.md`). One extra reference pulse before the pump starts sets the PFD's pairing.

The whole deck then runs for 100 reference cycles with the pump enabled. The bench prints the largest phase error over cycles 90 to 99, whether the lock detector was asserted through those cycles, and the power from the 1.8 V supply over the same cycles, which carries the regulator and so the core. It measures the blocks at the corner as the model bench does, in a second thread beside its own runs and with the core on the regulator's output at the corner (from an operating point of the bias block, the regulator and the core), then runs the model on the same 1 ns step, started as far from its own lock voltage as vctrl lay from where it settles when the pump was enabled, and prints the largest difference of the model's phase error from the transistors' as a share of the step (`model_error_pct`).

In this run the amplitude amplifier is held at its hand-over state (enable low), so the core runs at the search's 2.8 mA with the preset cells. The amplitude loop is closed in the `amplitude` bench. Every run of the loop's deck keeps only the vectors that it writes out (`save`), since ngspice otherwise keeps every node of the transient in memory, over 4 GB for a 100-cycle run, and four such runs side by side ran the machine out of memory (`doc/notes/loop-memory.md`).

## The model, the noise budget and the logic bench

The phase-domain model (`model/`, described in `doc/model.md`) steps the loop once per reference cycle with numba. Its rows are spread over three short benches, so that a planted fault reruns little. `benches/model.py` finds the lock point from a few oscillator runs at the corner, steps vtune there on the oscillating tank for the share of a fast vtune change that the varactor's gates follow, measures the varactor node and the filter by AC and the pump's currents, and prints the linearised loop's bandwidth and phase margin. `benches/plant.py` measures every block of the model (the oscillator over band, vtune and -40, 27 and 125 °C, the varactor node, the pump, the PFD's overlap, the dividers' delay), then prints the slips of the two 2 °C/ms temperature ramps and the cold start's lock time. The cold start closes `pll_ctrl` around the model's plant in cocotb and Icarus. `benches/noise.py` runs at tt the noise budget (`model/noise.py`, described in `doc/notes/noise-budget.md`), which gives the random jitter and the oscillator's phase noise as estimates from .noise and impulse sensitivity.

The logic bench (`benches/logic.py`) closes `pll_ctrl` around the same plant with the typical parameter set in `tests/cases/model_tt.json`, which `benches/plant.py --write-case` generates at tt. Its nine cases are listed in `doc/logic.md`.

## Open items

Every row, cell and fault not yet met or built stands in `signoff/pending` with its reason, and CI prints that list before it runs the tests. Every row of the specification is built and measured. The open items are the corner crossings outside CI, the spur bench's stand-in for the core's centre tap (in the whole loop on transistors the reference spur is higher than the spur bench's figure, though within the specification's -40 dBc), the block benches' bench supply for the core, the regulator's noise in the noise budget, the missed stretch row phase_noise, the spread of vcore with mismatch, the loop bench's servo that places the last fraction of a millivolt of its preset, the core start that takes more than the 16 cycles asked at tt and ss_hot, the amplitude loop's margin judged on the typical corner's stand-in at every corner, the two time-step stops of the loop's decks whose causes were not found, the vco bench's sweep without the divider's converters, the model's oscillator runs in the Gm search's state (the tail on fixed_bias, the amplitude amplifier out of the deck), and CI's time against its budget.

## References

- S. W. Kim, J.-S. Park, Y. G. Pu, J. Hur, K.-Y. Lee, "Design of a Low-Power, Wide-Tuning-Range Voltage-Controlled Oscillator with a Two-Step Automatic Transconductance Calibration" (in Korean), Section II for the switched negative-Gm cells, the digital search, the peak detector and the amplitude amplifier.
- S.-M. Moon, B.-S. Kim, J.-H. Joo, M.-Q. Lee, "A SiGe HBT Quadrature Voltage-Controlled Oscillator Using Active Superharmonic Coupling" (in Korean), Section 2, for the quadrature outputs that are later work.
