# Corner crossings

Each block's shortest bench was run once, outside CI, at the combinations of process, supply, temperature and passives that the three signed-off corners leave out (`make crossings`, configuration `benches/crossings.toml`, schematic). This file is written by `benches/crossings_report.py` from that run's `values.csv`; the notes below the table are kept in the script.

| Crossing | Process | vdd (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_passives_low | ss | 1.8 | 27 | low |
| ff_passives_high | ff | 1.8 | 27 | high |

Rows that the main configuration judges at one corner only (gm_cells_typical at tt, gm_spare_fast at ff_cold) are listed for information and are not misses here.

| Row | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| band_low | at most 3.9 GHz | 3.333 | 3.369 | 3.575 | 3.154 |
| band_high | at least 4.1 GHz | 4.577 | 4.453 | 4.781 | 4.313 |
| band_overlap | at least 20 % | 572.7 | 985.4 | 790.6 | 816.1 |
| gm_search_stops | at least 1  | 1 | 1 | 1 | 0 (missed) |
| gm_cells_typical | at least 1, at most 3  | 4 (missed) | 2 | 0 (missed) | 4 (missed) |
| gm_spare_fast | at least 1  | 0 (missed) | 2 | 4 | 0 (missed) |
| gate_bias_noise | at most -115 dBc/Hz | -121.1 | -114.9 (missed) | -117.5 | -116.7 |
| band_step | at most 90 MHz | 79.36 | 51.78 | 65.49 | 61.88 |
| tuning_down | at least 145 MHz | 270.7 | 192.5 | 264.8 | 183.2 |
| tuning_up | at least 145 MHz | 179.2 | 373.9 | 170.2 | 401.5 |
| wide_flag_short | at most 0  | 0 | 0 | 0 | 0 |
| wide_flag_long | at least 1  | 1 | 1 | 1 | 1 |
| wide_flag_sticky | at least 1  | 1 | 1 | 1 | 1 |
| wide_flag_sticky_lead | at least 1  | 1 | 1 | 1 | 1 |
| wide_flag_cleared | at most 0  | 0 | 0 | 0 | 0 |
| pfd_reset_overlap | at most 200 ps | 166.4 | 150.7 | 154.8 | 113.9 |
| pfd_pulse_height | at least 95 % | 99.7 | 98.79 | 99.76 | 99.32 |
| pump_off_clamped | at most 5 mV | 2.975 | 0.6607 | 0.4624 | 0.5579 |
| clamp_vmid_hold | at most 5 mV | 0.4771 | 0.81 | 0.7386 | 0.567 |
| clamp_settle | at most 5 mV | 1.589 | 1.401 | 1.297 | 2.452 |
| bias_line | at most 1 % | 0.2634 | 0.2126 | 0.2245 | 0.1734 |
| bias_psrr | at least 30 dB | 43.3 | 41.59 | 41.77 | 44.08 |
| bias_settle | at most 20 us | 13.03 | 8.735 | 7.97 | 13.74 |
| bias_start_fast | at least 1  | 1 | 1 | 1 | 1 |
| bias_start_slow | at least 1  | 1 | 1 | 1 | 1 |
| bias_good_level | at least 80 % | 83.81 | 84.12 | 87.83 | 88.51 |
| bias_core_off | at most 0.1 uA | 1.298e-06 | 0.0007395 | 3.068e-06 | 5.533e-06 |
| bias_cell | at least 54, at most 66 uA | 40.95 (missed) | 88.88 (missed) | 73.8 (missed) | 51.64 (missed) |
| bias_fixed | at least 25.2, at most 30.8 uA | 18.99 (missed) | 41.45 (missed) | 34.26 (missed) | 24.09 (missed) |
| pump_mismatch | at most 5 % | 2.411 | 4.13 | 2.346 | 1.2 |
| bias_start | at least 90, at most 110 uA | 68.38 (missed) | 149 (missed) | 123.5 (missed) | 86.12 (missed) |
| detector_tracking | at least -2, at most 2 % | 0.0163 | 0.6444 | 0.3156 | 0.6845 |
| detector_harmonic | at least -0.5, at most 0.5 % | -0.1925 | -0.2284 | -0.1958 | -0.1887 |
| detector_check | at least 1  | 1 | 1 | 1 | 1 |
| comparator_resolution | at most 0  | 0 | 0 | 0 | 0 |
| amplifier_follow | at least -5, at most 5 mV | 0.06344 | 0.05922 | -0.005031 | 0.1043 |
| amplitude_loop_margin | at least 60 deg | 82.8 | 80.94 | 76.63 | 84.53 |
| amplitude_handover | at least -100, at most 100 uA | -0.9309 | 2.623 | 4.131 | 5.794 |
| div2_range | at most 0  | 0 | 3 (missed) | 3 (missed) | 0 |
| clk_out_duty | at least 45, at most 55 % | 46.81 | not measured | not measured | 48.5 |
| feedback_division | at least 31.9, at most 32.1  | 32.01 | not measured | not measured | 32 |
| tspc_speed | at least 2.5 GHz | 2.5 | 4 | 3.5 | 4 |

## Misses and their state

Each miss below stands in `signoff/pending` under a key of its own until the block is mended and the case kept as a row.

- The beta multiplier's currents (bias_start, bias_fixed, bias_cell) move by -32% to +49% across the crossings, because the multiplier's current goes as 1/(µR²) and the crossings pair slow devices with high resistors and the reverse. The reference voltages hold within 0.3%. The search core's 2.8 mA and the cells' 0.6 mA follow these currents, so the Gm search's range moves with them.
- The CML divider (div2_range, and with it div_chain's duty cycle and division) fails at ff_hot_low and ss_passives_low. Its tail current comes from the beta multiplier (149 uA at ff_hot_low) and its loads are res_high_po, so its swing moves as I·R over the passives against the transistors.
- The Gm search does not reach 800 mV with every cell on at ff_passives_high, where the high resistors cut the search current.
- The varactor gates' bias noise reads -114.9 dBc/Hz at ff_hot_low against its own -115 dBc/Hz row.
