# Calibration logic

The calibration logic (`pll_ctrl`) brings the PLL from reset to lock. It waits for the bias reference, runs the Gm search, hands the core to the amplitude loop and checks the amplitude, finds the band with the loop clamped, and then closes the loop and watches lock. Everything runs on the 125 MHz reference clock, with reset asserted asynchronously and released through two flip-flops. Every analog control comes straight from a flip-flop.

| Module | Function |
|---|---|
| `pll_ctrl` | top level, reset and input synchronisers, override multiplexers |
| `sequencer` | calibration sequence, pass test, analog controls, status flags |
| `gm_search` | thermometer search of the four negative-Gm cells |
| `band_search` | binary band search by fdiv counts, with the lock detector |
| `registers` | register file and its port |
| `lock_detector` | lock and loss of lock, described in its own guide |

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | input | reference clock, 125 MHz |
| rst_n | input | asynchronous reset, active low |
| fdiv | input | divided oscillator, counted in its own clock domain |
| wide | input | sticky wide flag of the PFD |
| cmp_out | input | comparator output, high when the peak is above the selected reference |
| ref_good | input | bias reference good |
| wide_clear | output | clear pulse for the PFD's wide latch, once a reference cycle while lock is watched |
| cp_enable | output | charge pump enable |
| clamp | output | ties vctrl to vmid |
| amp_enable | output | hands core_bias to the amplitude amplifier |
| sel_check | output | selects the 90% check tap at the comparator |
| cmp_clk | output | comparator strobe, one reference cycle high |
| core_enable | output | oscillator core enable |
| precharge | output | precharges the varactor's gates while the core is off |
| icp_code[1:0] | output | charge pump current code |
| gm_en[3:0] | output | Gm cell enables, thermometer coded |
| band[3:0] | output | capacitor bank code, a higher code adds capacitance |
| reg_address[2:0] | input | register address |
| reg_write_data[15:0] | input | register write data |
| reg_write_enable | input | writes reg_write_data at the next rising edge |
| reg_read_data[15:0] | output | register contents, one cycle after the address |
| locked | output | lock detector output |
| status[7:0] | output | the status register |

`ref_good` and `cmp_out` pass through two flip-flops before use. The comparator holds its decision between strobes in its SR latch, and the logic reads it four cycles after it raises the strobe.

## Sequence

After reset the core is off, the varactor's gates are precharged, the clamp is closed and the pump is off. The sequencer then runs these steps:

1. It waits for reference good. If reference good has not risen 8192 cycles (65.5 µs) after the start, the reference timeout flag is set and the sequencer keeps waiting. No calibration runs while the reference is not good.
2. It waits for the bias wait of register 7, so that the filtered references settle.
3. It enables the core with no Gm cell, the band at code 8, the clamp closed, the pump off and the amplifier following fixed_bias, and waits 42 cycles while core_bias, tied to fixed_bias while the amplifier is disabled, settles to the search current.
4. The Gm search waits the detector wait, strobes the comparator, and enables one more cell while the peak is below the reference. It stops when the peak is above the reference or when all four cells are on, and sets gm_lock.
5. amp_enable rises, and the amplitude loop settles for 100 cycles.
6. The pass test selects the check tap, waits the detector wait and strobes the comparator. A peak below the check tap sets the calibration failure flag and stops the sequence.
7. It waits the bias wait once more. The varactor's gates sit behind 0.5 MΩ, and their mean level drops by about 0.1 V as the oscillation builds and recovers with a time constant of about 4.5 µs, which leaves the frequency up to 100 MHz high meanwhile. The default wait of 8 µs leaves about 17 mV of that shift, under 20 MHz, which the band search's nearer-band choice and the varactor's tuning range absorb.
8. The band search runs with the clamp closed. A band failure stops the sequence.
9. The clamp opens, the pump starts and the lock detector is released from reset.

A stopped sequence leaves the core and the amplitude loop running, with the clamp closed and the pump off. Writing enable low and then high restarts the sequence from step 1 and clears the flags.

With the defaults, the steps after reference good take about 1,000 cycles of bias wait, 42 cycles of core start, 140 to 190 cycles of Gm search, hand-over and pass test, 1,000 cycles of gate settling and 1,330 cycles of band search, about 29 µs in all, before the loop closes.

## Band search

Each trial changes the band, waits 8 cycles, and counts fdiv rising edges over exactly 256 reference cycles. A count above 256 means the oscillator is too fast for the target, so the trial's bit is kept and a higher code is tried. Four trials, starting at code 8, give the lowest code still too slow and the one below it. The count of the slow one is kept, and one extra count of the fast one picks the band whose count is nearer 256. A tie picks the slower band.

The band failure flag is set when the search ends at code 15 with a count above 257, or at code 0 with a count below 255. The count of one band at the end is uncertain by one, which is why one count of margin is allowed there.

fdiv is counted by a 10-bit Gray counter in its own domain. The count passes through two flip-flops on the reference clock and is converted to binary. The binary count and its difference from the window start are each registered, so that the decode, the subtraction and the band choice each have a reference cycle of their own at the slow corner. Both samples of a window pass through the same registers, so they stay exactly 256 cycles apart. Only differences of the count are used, so the counter is never cleared after reset.

## Lock and recalibration

While the loop is closed, the lock detector asserts `locked` after 16 good reference cycles and reports a loss after 4 cycles in a row with the wide flag set, or one cycle with a wrong fdiv count. A loss sets the loss-of-lock flag. When register 0 asks for recalibration, the sequencer closes the clamp, stops the pump, holds the lock detector in reset and reruns the band search, and then closes the loop again. The Gm code and the amplitude loop are left alone. Without recalibration the detector goes on watching, and `locked` can return while the flag stays set.

## Registers

Every register is 16 bits wide. Writes take effect at the rising edge that samples reg_write_enable. Registers 4, 5 and 6 are read-only and ignore writes.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | control | 0 | 1 | enable: low holds the sequencer in its reset state |
| | | 1 | 1 | auto calibration: low skips both searches and keeps the codes that the searches last set (band 8 and no cells after reset) |
| | | 2 | 0 | recalibrate: a loss of lock reruns the band search |
| 1 | band override | 4 | 0 | band override enable, which also skips the band search |
| | | 3:0 | 8 | band code |
| 2 | Gm override | 4 | 0 | Gm override enable, which also skips the Gm search |
| | | 3:0 | 0 | gm_en pattern |
| 3 | charge pump | 1:0 | 1 | icp_code: 124, 186, 248 or 310 µA |
| 4 | lock detector | 4:0 | 16 | count window in reference cycles, fixed |
| | | 9:5 | 16 | good cycles to assert lock, fixed |
| | | 12:10 | 4 | wide cycles for a loss of lock, fixed |
| 5 | status | 7:0 | | see below |
| 6 | codes | 7:4 | | band as applied |
| | | 3:0 | | gm_en as applied |
| 7 | timing | 15:4 | 63 | bias wait in units of 16 reference cycles (1,008 cycles, 8.06 µs), used before the core starts and again before the band search |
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

An override takes effect at once, whatever the sequence is doing. The lock detector's counts are fixed in its RTL, so register 4 only reports them.

## Verification

| Test | What it runs |
|---|---|
| `pytest tests/test_rtl_*.py` | cocotb unit tests of each module in Icarus, and tests of the bench scripts |
| `python3 benches/reset.py` | an Icarus testbench that asserts and releases reset twice, and prints `unknown_bits`, the output bits that were ever x or z after reset was first asserted |
| `python3 benches/logic.py` | the self-checking cases below, which print `failures` and `cases` |
| `python3 benches/cold_start.py PARAMETERS TEMPERATURE` | one cold start with the default registers, which prints `lock_time_us` from reset release to lock |

The logic bench and the cold start close `pll_ctrl` around the plant of the phase-domain model (`model/plant.py`) in cocotb, with the parameter set of the model's typical corner (`tests/cases/model_tt.json`). The plant is stepped at each falling reference edge with the controls that the logic registered at the rising edge before. It returns the fdiv edges of the next reference cycle, which are scheduled in the simulation, and the wide flag, the comparator's decision and reference good. The testbench holds the wide flag as the PFD's sticky latch does, until `wide_clear`. The analog controls reach the plant one reference cycle late, which the logic's waits cover. Every case but the cold start shortens the bias wait to 32 cycles. The expected Gm code and band are found from fresh plants, by strobing the comparator at each cell count and by the band frequencies at vmid.

| Case | Pass condition |
|---|---|
| cold_start_to_lock | locked with the band nearest 4.0 GHz and the fewest cells that lift the peak above the reference, no failure flag, lock held for 400 cycles, phase error within 50 ps over the last 100 |
| gm_search_three_losses | with tanks midway between the thresholds of 1, 3 and 4 cells (398, 291 and 257 Ω with the typical set), the search stops on 1, 3 and 4 cells |
| calibration_cannot_succeed | with a tank that leaves the peak 20% below the check tap at every cell and the amplifier's top current (133 Ω), calibration failure is flagged with every cell on, and the pump never starts |
| reference_never_good | the timeout is flagged 8,150 to 8,250 cycles after reset, and the core never starts |
| nearer_band | with 4.0 GHz a quarter of a step from one band and three quarters from the next, the nearer band is picked on either side, and the loop locks |
| band_failure | with 4.0 GHz 100 MHz beyond the fastest and the slowest band, band failure is flagged at code 0 and code 15, and the pump never starts |
| slow_oscillator_loss | after lock on band 12, the oscillator is made slower by the varactor's reach plus 100 MHz, so the reference leads, and loss of lock is flagged within 50 cycles with the band kept |
| slow_oscillator_recalibration | as above with recalibration, the band search reruns with the clamp closed, picks the expected faster band and the loop locks again |
| register_overrides | band, Gm and pump codes come from registers 1 to 3 throughout, only the pass test strobes the comparator, and the loop locks |

The frequency offsets and tank resistances are overrides of the plant, computed from the parameter set, so the cases keep their meaning when the set is regenerated.

| Result, typical parameter set | Value |
|---|---|
| Unknown output bits after reset | 0 of 43 |
| Logic bench cases, failed | 9, 0 |
| Cold start, reset release to lock, at -40, 27 and 125 °C | 29.3, 29.7 and 30.0 µs |

The cold start includes the plant's 5 µs before reference good.
