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

<!-- table: generated by doc/datasheet_table.py from no run yet; do not edit -->
The table has not been generated yet.
<!-- end of table -->

## Calibration

`pll_ctrl` brings the PLL from reset to lock on its own, with the default registers. After reset the core is off, the varactor's gates are precharged, vctrl is clamped to vmid and the pump is off. The sequencer waits for reference good and then for the bias wait, so that the filtered references settle. A reference that is not good 8192 cycles after the start sets the reference timeout flag.

The core is then enabled at band 8 with no Gm cell, while the amplitude amplifier holds core_bias at the search current. The Gm search strobes the comparator after each detector wait and enables one more cell while the peak is below its reference, until the peak is above it or all four cells are on. The amplitude loop then takes over the tail current, and after 128 cycles the pass test strobes the comparator on the 90% check tap. A peak below the tap sets the calibration failure flag and stops the sequence.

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
| 3 | charge pump | 1:0 | 1 | icp_code for 160, 240, 320 or 400 µA |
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

Frequency of every band against vtune on the extracted core, from the vco bench at tt in the clean-clone run of 428f455.

![Lock transient](lock_transient.png)

Phase error and vctrl against reference cycles after the 1 ns phase step, from the loop bench at tt with the regulator, in the clean-clone CI run of 533a7dd.

![Phase noise by source](phase_noise.png)

Estimated phase noise at the oscillator by source, closed loop, from the model bench at tt in the clean-clone run of 428f455. The regulator's noise is not in it.

![vco_core layout](vco_core_layout.png)

The drawn vco_core, plotted from the GDS that `layout/vco_core.py` writes (no bench or corner).

## Known limitations

Every row, block and fault that is not yet met or built is listed with its reason in `signoff/pending`, which you should read before you use a figure. Its rows of the specification are marked pending in the table above. Random jitter and phase noise are estimates from .noise and impulse sensitivity, because ngspice has no periodic noise analysis and its devices are silent in transient.
