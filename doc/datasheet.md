# alktankclock datasheet

alktankclock is a clock generator for a system on chip on SKY130. It is a 4.0 GHz integer-N charge-pump PLL with an LC oscillator, locked to a 125 MHz reference through a divide-by-32 feedback path, and it gives you a 2.0 GHz differential CMOS clock from a CML divide-by-2. Every analog block is at transistor level, and the calibration logic is synthesisable SystemVerilog that runs on the reference clock.

The oscillator's amplitude is held from -40 to 125 °C by two-step negative-Gm calibration. A digital search first enables switched negative-Gm cells in the core until the peak detector reads the amplitude above its reference. The core's tail current is then handed to a continuous analog amplitude loop, and the hand-over is bumpless because the amplifier follows the search's fixed bias while it is disabled. The oscillator core runs from 1.5 V, which a PMOS-pass regulator makes from the 1.8 V supply.

## Block diagram

```
 [bias] -vref-> [ldo] -vcore 1.5 V-----------------------------------------+
                                                                           v
 ref_in --> [pfd] -up/dn-> [charge_pump] -vctrl-> [loop_filter] -vtune-> [vco] =outp/outn=+
              ^                                                          coil, varactor,  |
              | fdiv                                                     vco_core         |
              |                                                                           |
              +-- [div16_tspc] <-- [cml_to_cmos] <-- Q -- [div2_cml] <====================+
                                                               | I                        |
                               clk_out_p/n <-- [cml_to_cmos] <-+                          |
                                                                                          |
      core_bias <-- [amplitude_amp] <-- peak, reference -- [peak_detector] <==============+
                                                             | peak, cmp_ref
                                                             v
                                          cmp_out <-- [comparator]

 [pll_ctrl] takes ref_in, fdiv, wide, cmp_out and ref_good, and drives wide_clear, cp_enable,
 icp_code, clamp, amp_enable, sel_check, cmp_clk, core_enable, precharge, gm_en and band.
 [bias] feeds its references and block currents to every block.
```

`bias` holds a bandgap with start-up on the kit's PNP and its reference-good comparator, the filtered references (vmid, vmid_clamp, vbias_var, vset, vref) and a beta multiplier for the block currents. The pump's current is taken from vmid over res_high_po. `vco` contains the coil's pi model, the AC-coupled varactor and `vco_core`, which holds the cross-coupled pair, the PMOS tail, the four Gm cells and the 4-bit MIM bank. `vco_core` is the one drawn block. `core_enable` from the logic switches the core's and the cells' bias sinks in `bias`.

## Pins

The analog top is the subcircuit `pll` in `spice/pll.sp`. Its control pins are driven by the logic `pll_ctrl` in `rtl/pll_ctrl.sv`, and you connect them port to port. The bus bits of the logic map onto numbered pins (icp_code[1] to icp_code1).

| Pin of pll | Direction | Function | Port of pll_ctrl |
|---|---|---|---|
| ref_in | input | reference clock, 125 MHz, to the PFD | ref_in (the logic's clock) |
| fdiv | output | oscillator divided by 32 | fdiv |
| clk_out_p, clk_out_n | output | 2.0 GHz differential CMOS clock | none, to the system on chip |
| wide | output | PFD's sticky flag for up or dn pulses over 0.5 ns | wide |
| wide_clear | input | clears the PFD's wide latch | wide_clear |
| cp_enable | input | charge pump enable, output opened while low | cp_enable |
| clamp | input | ties vctrl to the buffered vmid | clamp |
| amp_enable | input | hands core_bias to the amplitude amplifier | amp_enable |
| sel_check | input | selects the 90% check tap at the comparator | sel_check |
| cmp_clk | input | comparator strobe | cmp_clk |
| cmp_out | output | comparator decision, high when the peak is above the selected reference | cmp_out |
| core_enable | input | enables the oscillator core's and the cells' bias | core_enable |
| precharge | input | precharges the varactor's gates while the core is off | precharge |
| ref_good | output | bias reference good | ref_good |
| icp_code1, icp_code0 | input | charge pump current code | icp_code[1:0] |
| gm_en3 to gm_en0 | input | Gm cell enables, thermometer coded | gm_en[3:0] |
| band3 to band0 | input | capacitor bank code, a higher code adds capacitance | band[3:0] |
| vdd | supply | 1.8 V | |
| vss | ground | | |

These ports of `pll_ctrl` go to the system on chip:

| Port of pll_ctrl | Direction | Function |
|---|---|---|
| rst_n | input | asynchronous reset, active low, released through two flip-flops |
| reg_address[2:0] | input | register address |
| reg_write_data[15:0] | input | register write data |
| reg_write_enable | input | writes reg_write_data at the next rising edge of ref_in |
| reg_read_data[15:0] | output | contents of the addressed register, one cycle after the address |
| locked | output | lock detector output |
| status[7:0] | output | the status register |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.8 V ±5% (1.71 to 1.89 V) |
| Temperature | -40 to 125 °C |
| Reference | 125 MHz CMOS |
| Oscillator | 4.0 GHz |
| Feedback division | 32 |
| Output | 2.0 GHz differential CMOS |
| Oscillator supply vcore | 1.5 V from the on-chip regulator |

Sign-off runs every bench at these corners:

| Corner | Process | vdd (V) | Temperature (°C) | Resistors and capacitors | Coil Q at 4 GHz |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 11 |
| ss_hot | ss | 1.71 | 125 | high | 10 |
| ff_cold | ff | 1.89 | -40 | low | 12 |

A bench that holds no regulator feeds the core from a source at 1.5, 1.425 and 1.575 V at tt, ss_hot and ff_cold. Rows with mismatch use fixed seeds, so a rerun gives the same samples.

## Performance

The table below is generated by `doc/datasheet_table.py` from the sign-off run that its first line names, so you must not edit it by hand. Every figure names its source. "model" is the phase-domain model, fitted from block benches at the corner, and "model and transistors" compares it with the whole loop on transistors. "schematic" is the block's hand-written netlist, and "schematic, vco_core extracted" means that the bench ran the drawn core's extraction with every other block on its schematic. "extracted layout" is the drawn core alone, and "RTL, no transistor" is a logic simulation. A range gives the least and the greatest value over a row's mismatch samples or its temperatures. A row that is judged at fewer corners says "not required" at the others, a row with no value in the run says "not measured", and "(missed)" marks a value outside its limit. Stretch rows gate nothing. A pending row carries the first clause of its reason.

To regenerate the table, give it the spec folders of the IP's run and of the drawn core's run and a name for the run:

    python3 doc/datasheet_table.py build/signoff/alktankclock/spec build/signoff/vco_core/spec "RUN NAME"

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

## Calibration

`pll_ctrl` brings the PLL from reset to lock on its own, with the default registers. After reset the core is off, the varactor's gates are precharged, vctrl is clamped to vmid and the pump is off. The sequencer waits for reference good and then for the bias wait, so that the filtered references settle. A reference that is not good 8192 cycles after the start sets the reference timeout flag.

The core is then enabled at band 8 with no Gm cell, while a switch in the amplitude amplifier ties core_bias to fixed_bias, the search current. The Gm search strobes the comparator after each detector wait and enables one more cell while the peak is below its reference, until the peak is above it or all four cells are on. The amplitude loop then takes over the tail current, and after 100 cycles the pass test strobes the comparator on the 90% check tap. A peak below the tap sets the calibration failure flag and stops the sequence.

After a second bias wait, in which the varactor gates' mean level recovers, the band search runs with vctrl clamped. It counts fdiv over 256 reference cycles for each of four binary trials and picks the nearer of the two bands that bracket 4.0 GHz. A search that ends outside every band sets the band failure flag. The clamp then opens, the pump starts and the lock detector asserts `locked` after 16 good cycles. A loss of lock is flagged after four wide cycles in a row or one wrong fdiv count, and it reruns the band search if you set the recalibrate bit. A stopped sequence leaves the core and the amplitude loop running with the loop clamped, and writing enable low and then high restarts it.

## Registers

Every register is 16 bits wide. A write takes effect at the rising edge of ref_in that samples reg_write_enable, and registers 4, 5 and 6 are read-only. An override takes effect at once, whatever the sequence is doing.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | control | 0 | 1 | enable, low holds the sequencer in its reset state |
| | | 1 | 1 | auto calibration, low skips both searches and keeps the last codes (band 8 and no cells after reset) |
| | | 2 | 0 | recalibrate, a loss of lock reruns the band search |
| 1 | band override | 4 | 0 | override enable, which also skips the band search |
| | | 3:0 | 8 | band code |
| 2 | Gm override | 4 | 0 | override enable, which also skips the Gm search |
| | | 3:0 | 0 | gm_en pattern |
| 3 | charge pump | 1:0 | 1 | icp_code for 124, 186, 248 or 310 µA |
| 4 | lock detector | 4:0 | 16 | count window in reference cycles, fixed |
| | | 9:5 | 16 | good cycles to assert lock, fixed |
| | | 12:10 | 4 | wide cycles for a loss of lock, fixed |
| 5 | status | 7:0 | | status bits below |
| 6 | codes | 7:4 | | band as applied |
| | | 3:0 | | gm_en as applied |
| 7 | timing | 15:4 | 63 | bias wait in units of 16 reference cycles (1,008 cycles) |
| | | 3:0 | 8 | detector wait in reference cycles |

| Status bit | Meaning |
|---|---|
| 0 | locked |
| 1 | gm_lock, the Gm code is set |
| 2 | calibration failure, the peak was below the check tap |
| 3 | band done |
| 4 | band failure, no band covers 4.0 GHz |
| 5 | loss of lock seen since the sequence started |
| 6 | reference good, as synchronised |
| 7 | reference timeout |

## Plots

`make plots RUN=<spec folder>` regenerates these pictures from the named run.

![Tuning curves](tuning_curves.png)

Frequency of every band against vtune on the extracted core, from the vco bench at tt in the clean-clone CI run of c2e84fc.

![Lock transient](lock_transient.png)

Phase error and vctrl against reference cycles after the 1 ns phase step, from the loop bench at tt with the regulator, in the clean-clone CI run of c2e84fc.

![Phase noise by source](phase_noise.png)

Estimated phase noise at the oscillator by source, closed loop, from the noise bench at tt in the clean-clone CI run of c2e84fc. The regulator's noise is not in it.

![vco_core layout](vco_core_layout.png)

The drawn vco_core, plotted from the GDS that `layout/vco_core.py` writes (no bench or corner).

## Known limitations

Every row, block and fault that is not yet met or built is listed with its reason in `signoff/pending`, which you should read before you use a figure. Its rows of the specification are marked pending in the table above. Random jitter and phase noise are estimates from .noise and impulse sensitivity, because ngspice has no periodic noise analysis and its devices are silent in transient.

The items that stand there at the run named above:

- The stretch row phase_noise is missed: -99.9 dBc/Hz at 1 MHz at tt against -110 dBc/Hz (model, estimate).
- With the kit's mismatch on every device, vcore in the amplitude bench's fifteen samples (schematic, vco_core extracted) spans 1.461 to 1.591 V, against 1.505 to 1.512 V at the sign-off corners without mismatch. The amplitude holds in every sample.
- The block benches of the oscillator and the dividers feed the core from a bench supply at 1.425, 1.5 and 1.575 V rather than from the regulator, and the noise budget leaves out the regulator's noise.
- The spur bench holds the tank's centre tap with an ideal stand-in for the core. In the whole loop on transistors the reference spur is higher than the spur bench's figure, though within the specification's -40 dBc.
- The corner crossings outside CI (`doc/crossings.md`) were run on the schematic core, and four of them miss rows there.
- The model reads the oscillator's gain and the varactor gates' share with the core in the Gm search's state, its tail on the search current and the amplitude amplifier out of the deck, where in lock the amplitude loop sets the tail.
