# Short benches: cost of pfd, pump_off, pump and spur

The PFD's cases, the disabled pump with the clamp, the pump's DC sweep and the reference spur are short benches that run at every corner. In the profiled clean-clone CI of 1a4d24a, pfd took 6.9 to 7.2 CPU-minutes a corner, pump_off 4.1 to 4.7, pump 0.4 to 1.7 and spur 5.6 to 9.1. Their budget (alktankclock architecture, "CI budget") is about 5 a corner for the first three together (within 10 for the group of eight short deck benches) and 4 a corner for spur.

## What each bench runs

| Bench | Rows | What it runs |
|---|---|---|
| pfd | pfd_reset_overlap, pfd_pulse_height | fdiv aligned with the reference, run to 47 ns, the sixth cycle that the rows read, at 5 ps steps |
| pfd_short | wide_flag_short | fdiv lagging by 0.2 ns, to 82 ns, steps of up to 20 ps, and the PFD's supply current |
| pfd_long | wide_flag_long | fdiv lagging by 1 ns with no clear, to 82 ns, steps of up to 20 ps |
| pfd_sticky | wide_flag_sticky | fdiv lagging by 1 ns, wide_clear in every low half, to 82 ns, steps of up to 20 ps |
| pfd_lead | wide_flag_sticky_lead | fdiv leading by 1 ns, wide_clear in every low half, to 82 ns, steps of up to 20 ps |
| pfd_cleared | wide_flag_cleared | fdiv lagging by 1 ns for five cycles, then by 0.2 ns, to 82 ns, steps of up to 20 ps |
| pump_off | pump_off_clamped, clamp_vmid_hold, clamp_settle | as before, 2.5 µs, now with trap and steps of up to 100 ps |
| pump | pump_mismatch | as before, with the window swept in 50 mV steps |
| spur | reference_spur | the band predicted from band 8, the lock point and Kvco from a bracketing pair, then the static offset and the ripple |

The six PFD cases used to share one deck, which stepped at the union of their edges. Each case alone took 15 to 20 s of CPU at tt where the shared deck took 321 s. The deck's 5 ps print step also capped every step at 5 ps. The five flag decks read a level, and at tt a cap of 20 ps gave the same flags with about a third of the CPU (the flag decks' levels differ by less than 0.1 mV, and the supply current by 0.7% at most). The deck with the timing rows keeps 5 ps, because at 20 ps its pulse height read 0.17 points low and its overlap moved by 0.4 ps.

Every point of the pump's DC sweep falls back on gmin stepping in signoff's compatibility mode (hsa), about 0.4 s a point at tt. The worst mismatch lies at an end of the window at every corner (1.25 V at tt and ss_hot, 0.45 V at ff_cold) and grows toward it, so 17 points give the same figure as 81. The model bench's pump sweep uses the same step.

pump_off still needs its 2.5 µs, because the clamp settles vctrl with a time constant of about 330 ns and the row reads 2.0 to 2.5 µs. Trap and a 100 ps cap took its accepted time points at tt from 67,081 to 41,190. A cap of 160 ps saved another 7%, and KLU 4%, so neither is used.

The spur bench's oscillator runs now go through the oscillator bench's runner (`vco.Bench`), which presets each run's gates from the finished runs and starts its operating point from the nearest one. The first run is preset 0.1 V above vbias_var, since the swing pulls the gates' mean down by 92 to 109 mV at band 8 with every cell on. The band comes from 1/f² taken as linear in the band code. Band 8 gives a first prediction with the typical weight of 0.00144 per code, and the pair of bands around that prediction settles it. Two runs 50 mV either side of the predicted lock voltage must bracket 4.0 GHz, and a parabola through them and the band's run at vmid gives the lock voltage and Kvco, each run taken at vtune less its gates' residual. The old bench walked the bands one at a time from band 8, and settled every run from vbias_var, so most points took three runs, and it did not correct Kvco for the gates' residual, which could move it by up to 4%. The new Kvco is 1.1%, 1.8% and 1.3% higher at tt, ss_hot and ff_cold, and at ss_hot it agrees with the model bench's 686.5 MHz/V. The static offset search starts at 10 and 20 ps instead of 0 and 5 ps, which saves a run at tt and ff_cold. How the search's path moves the spur at ss_hot is in "Spur bench: the ripple follows the static offset closely".

## Runs

Every figure here is from `signoff sim signoff/alktankclock.toml BENCH --corner CORNER`, one corner at a time, on the schematic for the PFD, pump, filter and bias decks and on the extracted vco_core for spur, with the benches of 1a4d24a (before) and the split benches (after). Other runs loaded the 8 cores meanwhile (load 8 to 9). CPU is the user and system time of the command (`/usr/bin/time`), except pfd before at tt and ss_hot, which ran in one command and are ngspice's total analysis time. The same benches read 1.3 to 1.6 times these figures in the profiled CI.

| CPU-minutes | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| pfd (after: six decks) | 5.36 | 0.96 | 4.85 | 0.80 | 5.44 | 0.86 |
| pump_off | 2.74 | 2.16 | 2.26 | 1.90 | 2.87 | 2.47 |
| pump | 1.17 | 0.31 | 0.30 | 0.10 | 1.35 | 0.34 |
| pfd, pump_off and pump | 9.27 | 3.43 | 7.41 | 2.80 | 9.66 | 3.67 |
| spur | 5.91 | 2.26 | 4.10 | 2.20 | 5.71 | 2.73 |

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| pfd.reset_ps | 136.293 | 136.295 | 173.18 | 173.184 | 95.570 | 95.540 |
| pfd.pulse_height_pct | 99.8031 | 99.8034 | 98.759 | 98.759 | 98.963 | 98.963 |
| wide_short, wide_long, wide_sticky, wide_sticky_lead, wide_cleared | 0, 1, 1, 1, 0 | 0, 1, 1, 1, 0 | 0, 1, 1, 1, 0 | 0, 1, 1, 1, 0 | 0, 1, 1, 1, 0 | 0, 1, 1, 1, 0 |
| PFD supply current (µA) | 130.45 | 131.10 | 126.49 | 127.36 | 135.09 | 135.05 |
| pump_off.vctrl_dev_mv | 0.4641 | 0.4688 | 1.0263 | 1.0227 | 0.3616 | 0.3712 |
| pump_off.vmid_ref_dev_mv | 0.6492 | 0.6492 | 0.5519 | 0.5519 | 0.7591 | 0.7591 |
| pump_off.vmid_dev_late_mv | 1.9379 | 1.9377 | 2.5798 | 2.5794 | 1.1793 | 1.1791 |
| pump.mismatch_pct | 1.1163 | 1.1163 | 3.3425 | 3.3425 | 0.7522 | 0.7522 |
| spur.ref_dbc | -67.712 | -67.696 | -76.230 | -76.202 | -63.674 | -63.665 |
| spur.ref2_dbc | -74.445 | -74.435 | -84.547 | -84.420 | -71.183 | -71.193 |
| spur ripple (µV) | 129.11 | 127.93 | 57.15 | 56.34 | 205.75 | 203.33 |
| spur static offset (ps) | 18.141 | 18.167 | 11.567 | 11.507 | 15.840 | 16.406 |
| spur Kvco (MHz/V) | 796.9 | 805.7 | 675.2 | 687.1 | 795.9 | 806.3 |
| spur lock vtune (V), band | 0.8320, 4 | 0.8323, 4 | 0.8507, 6 | 0.8508, 6 | 0.8715, 2 | 0.8707, 2 |
| spur oscillator and loop runs | 26 and 6 | 7 and 5 | 22 and 5 | 8 and 5 | 31 and 6 | 9 and 5 |

Every row holds at every corner before and after. The PFD's flags and pulse height are unchanged, its overlap moved by at most 0.03 ps, and the pump's mismatch is unchanged to five digits. pump_off's figures moved by 0.01 mV at most. reference_spur moved by 0.03 dB at most. The new Kvco alone raises it by 0.1 to 0.15 dB, and the ripple at the static offset moved the other way by about as much (see "Spur bench: the ripple follows the static offset closely").

The fault runs were not repeated, and no row of these benches is the target of a fault. The profiled clean-clone CI has not been run with these benches.
