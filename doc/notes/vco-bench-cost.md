# Oscillator benches: cost and the band nearest 4.0 GHz

The vco bench used to run the bias point, the Gm search, every band at three tuning voltages, the tuning and Kvco of the band nearest 4.0 GHz, the lock point, the control node, the gates' bias noise and, at tt, the supply-ripple runs. It took 24.7 CPU minutes at tt and 8.3 at ss_hot on this machine, and the fault bank_switch_gate_low reran all of it at every corner. That work is now split over three benches:

| Bench | Corners | Rows | What it runs |
|---|---|---|---|
| vco | all | band_low, band_high, band_overlap, band_step | the bias point, the Gm search as far as it stops, every band at 0.45 V, vmid and 1.25 V (`tuning.csv`) |
| oscillator | all | gm_search_stops, gm_cells_typical, gm_spare_fast, gate_bias_noise, tuning_down, tuning_up | the bias point, every Gm code, the band nearest 4.0 GHz from a few bands, its tuning, Kvco at vmid and at the lock point, C3 and the gates' noise |
| ripple | tt | none | the Gm search, the band, the lock point, and the runs with and without ripple on vdd |

Every oscillator run is still a 12 ns transient of the extracted core with the real bias block, divider and detector, measured over its last 4 ns, with the varactor gates preset so that their mean over that window is within 3 mV of vbias_var (2 mV for Kvco and the lock point). The cost came from the runs, so the cuts are in how many runs are needed and in the operating point of each:
- Each point's gate preset is predicted from the finished runs. The gates' shift from preset to settled mean is smooth in the band (it moves by about 1 to 2 mV a band), so it is extrapolated linearly along the band at the same vtune, with the trend of the nearest vtune where only one band is known yet. The bands are run outward from band 8, the first of each vtune alone. Where a run misses, the preset moves by a secant, starting from a change of 1.15 V in the residual per volt of preset (1.1 was measured in the sweep and 1.18 in the search). Of the 48 sweep points at tt, 45 now settle in one run, where 20 needed two or more before.
- Each run starts its operating point from the node voltages of the nearest finished run. A run records them with a transient of one time step ahead of its own (`wrdata all`), which holds the gates at their preset as the real run does. The operating point then converges in a few Newton steps, where from the bias block's guess alone it needed gmin stepping, about 1.2 s of a 7 s run. A plain `op` was tried first. It ignores the gates' `.ic`, and its gmin stepping printed an overflow of the varactor's model (cosh) on the first run at ff_cold and, in one of three runs, at tt, which fails the run. Pausing the real transient at its first point (`stop when time = 0`) was tried as well, but `pll.ngspice` does not recognise ngspice-45's `1 : condition met` line and fails the run. Where a run that carries a point fails, the bench goes on from the bias block's guess. At ff_cold a carried point did not spare the gmin stepping (35 of 51 runs still needed it, twice each), and the vco bench took 6.7 CPU minutes against 4.8 to 6.5 in three runs without carrying, so a bench stops carrying once a carried run needs gmin stepping.
- Band 8 at vmid at the search's code is both the search's last run and a sweep point, so it is run once.
- The vco bench leaves out the two CML-to-CMOS converters after the divider, as the amplitude bench does, while the oscillator and ripple benches keep them. They load only the divider's outputs, and they took about a fifth of each run's CPU. Over the 48 sweep points at tt, the frequencies without them differed from those with them by 0.04 MHz on average (0.45 MHz standard deviation), and from the old bench's by 0.00 MHz (0.59 MHz).
- The vco bench runs the Gm codes only until the search stops, and it takes a code's first run as the answer where the peak is clearly below 800 mV. A peak settles by 0.5 to 0.9 mV per millivolt of the gates' residual, so a run is taken as clearly below only if the peak corrected by 0.3 to 1.2 times the residual stays 10 mV or more under 800 mV. The oscillator bench settles every code, since it prints every code's peak.

The oscillator bench finds the band nearest 4.0 GHz at vmid without the sweep. It runs band 8 (the search's run), then band 0 or 15 on the side of 4.0 GHz, fits 1/f² as linear in the code through the two bands nearest 4.0 GHz, and runs the pair around the predicted position until the last band above 4.0 GHz and the first below it are both known. The nearer of the two is the band, as in the band search's last comparison. The ripple bench finds its lock point the same way.

At tt, bands 4 and 5 lie 21.8 MHz either side of 4.0 GHz. The 3 mV tolerance on the gates moves a band by up to about 3 MHz at Kvco near 960 MHz/V, so the sweep alone names either band from run to run. The old vco bench read 4.0196 and 3.9787 GHz and named band 4, and the first run of the new vco bench read 4.0230 and 3.9784 GHz, which would have named band 5. The oscillator bench therefore runs both bands again with the gates within 0.5 mV where their distances from 4.0 GHz differ by less than 3 MHz, and prints the difference (`band_margin_mhz`). At tt it read 4.0218 and 3.9782 GHz, band 4 by 0.05 MHz. Because the two bands are equally near, any other bench that picks the band at tt (the loop and model benches) can pick band 5 without a fault. At ss_hot the margin is 45 MHz (band 6) and at ff_cold 4.9 MHz (band 2, which the vco bench's sweep at ff_cold also gives).

## Runs

Every figure here is from `signoff sim signoff/alktankclock.toml BENCH --corner CORNER` on the extracted core with every other block on its schematic, with the vco bench of 67edd8d (old) and with the split benches (new), while other runs shared the 8 cores. The CPU minutes are the bench's own `cpu_min`, the ngspice runs' user time.

| Figure | tt old | tt new | ss_hot old | ss_hot new |
|---|---|---|---|---|
| f_low_ghz | 3.40881 | 3.40903 | 3.38355 | 3.38393 |
| f_high_ghz | 4.53341 | 4.53340 | 4.56519 | 4.56545 |
| overlap_pct | 886.4 | 872.8 | 637.4 | 631.0 |
| step_max_mhz | 52.35 | 53.10 | 65.10 | 64.98 |
| gm_code_search | 3 | 3 | 15 | 15 |
| band_4g | 4 | 4 | 6 | 6 |
| f_4g_ghz | 4.0196 | 4.0218 | 4.0012 | 4.0026 |
| tune_down_mhz | 246.2 | 248.1 | 267.4 | 269.1 |
| tune_up_mhz | 283.5 | 281.4 | 168.9 | 166.6 |
| kvco_mhz_per_v | 963.9 | 963.7 | 683.4 | 683.2 |
| lock_vtune_v | 0.8343 | 0.8365 | 0.8520 | 0.8499 |
| kvco_lock_mhz_per_v | 971.1 | 970.5 | 685.8 | 688.7 |
| c3_pf | 2.197 | 2.191 | 1.569 | 1.575 |
| gate_noise_dbc | -116.88 | -116.88 | -119.69 | -119.66 |
| gm_peak_c3_mv | 807.7 | 806.4 | 656.9 | 654.2 |
| gm_peak_c15_mv | 1017.5 | 1016.0 | 881.6 | 882.3 |
| simulations | 91 and 2 ripple runs | vco 55, oscillator 29 | 72 | vco 53, oscillator 25 |
| cpu_min | 24.7 (one bench) | vco 5.4, oscillator 3.1 | 8.3 (one bench) | vco 4.6, oscillator 2.6 |

The band figures and the oscillator's figures agree within the runs' noise. Over the 48 sweep points the new vco bench's frequencies differ from the old bench's by 0.10 MHz on average (0.74 MHz standard deviation, 3.3 MHz at most) at tt and by 0.16 MHz (0.51 MHz, 1.36 MHz) at ss_hot. The overlap moves by up to 13 points because it divides frequency differences of a few hundred MHz, each read to about 3 MHz, by a step of about 50 MHz. The old ss_hot run used one thread.

A run's CPU time depends on the load. The same 12 ns deck took 5.3 s of CPU on a quiet machine and 6.5 to 8.9 s with the load at 9 to 10 on 8 cores, and the vco bench at tt took 7.0 CPU minutes with the converters at that load and 5.4 without them at a load of about 6 (6.4 when its runs did not carry the operating point). Its 48 sweep points alone set a floor of about 3.5 CPU minutes a corner on a quiet machine.

With the fault bank_switch_gate_low applied to a copy of the tree and the core's layout rebuilt there, the vco bench at tt read overlap_pct -100% (band 8 runs above band 7, at 4.191 against 3.892 GHz at vmid), so band_overlap failed, against 872.8% without the fault. That run took 57 simulations and 5.4 CPU minutes.
