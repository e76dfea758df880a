# Amplitude calibration: the core-start and hand-over waits

The sequencer waited a fixed 128 reference cycles after core_enable and another 128 after amp_enable, about 2 µs of the 2.6 µs that each amplitude sample simulated. Both waits are now sized from the settling measured in the amplitude bench at ss_hot, the slowest corner, with 1.5 times margin, and the core start no longer waits for the amplifier's follower.

## Core start

With the core off, the bias block turns off the replica sink of fixed_bias, and fixed_bias and core_bias sit near vcore. When core_enable rises, the sink pulls fixed_bias down to the search current's level. The amplifier used to bring core_bias after it in its follower mode, and its 4 µA first stage had to move the 1.47 pF Miller capacitor through about 0.75 V. In the clean-clone CI run of 1a4d24a the tail current first came within 2% of its level at the hand-over 92 to 105 cycles after core_enable at ss_hot, 60 to 85 at tt and 43 to 57 at ff_cold. At the first strobe, 137 cycles after core_enable, two ss_hot samples still read 3.0% and 3.8% above that level.

While enable is low, amplitude_amp now ties core_bias to fixed_bias through an NMOS switch (xtie) and holds o1, the gate of its output sink, at a replica of the output stage (xhold, xp2r, xn2r). The output stage then sinks what it sources, so the follower neither drives nor fights core_bias, and core_bias falls with fixed_bias. The follower's offset drives no current through the switch because the follower is held, so the switch can be well below the replica's 1/gm, which an AC run puts at 6.3 kΩ at tt and 7.3 kΩ at ss_hot. Both switches open at the hand-over, where o1 already sits at the level that the loop starts from. Half-size dummies on both sides of xtie and on o1 take back the switches' channel and overlap charge, which otherwise stepped core_bias by about 18 mV (250 µA of tail in the stand-in bench). A switch alone, with the follower still driving, did not help. At ss_hot the fall of core_bias pulled o1 from 0.65 to 0.3 V through the Miller capacitor, the output sink nearly turned off, and the follower then fought the switch: 2.3 µs after core_enable the tail was still at 2.0 mA against 2.8.

What is left is the settling of fixed_bias itself. The replica diode's 1/gm and about 4.2 pF on the tied node (the tail's gate, the Miller capacitor and the switches) give a time constant near 30 ns at ss_hot (an AC run of the bias block, the extracted core and the amplifier, enable low), behind a slew limited by the 28 µA sink. A faster start needs a stiffer fixed_bias, which lies in the bias block and the core, not in the amplifier.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| CI run of 1a4d24a, follower, cycles to within 2% | 60 to 85 | 92 to 105 | 43 to 57 |
| Measuring run, switch, cycles to within 2% (samples 1 to 3) | | 28, 23, 24 | |
| Final runs, switch, core_start_cycles (samples 1 to 5) | 16 to 19 | 22 to 26 | 12 to 14 |

The core start is not yet within 16 cycles of core_enable at tt and ss_hot. The core-start wait is 42 cycles, 1.5 times the 28 cycles of the measuring run's slowest sample. The core is not fully off while core_enable is low. The held output stage leaves core_bias near 1.1 V, and the tail carries 0.1 to 0.2 mA (0.10 to 0.12 mA in the core-start decks at the three corners, 0.17 mA in the measuring run's first sample), far below the current that starts the oscillation.

## Hand-over

The amplitude loop's settling depends on where the Gm search stopped. At ss_hot it stops on every cell, below the settled peak or up to 7.5% above it. The search switches its last cell on a few cycles before the hand-over, so the peak can go on rising by 2 to 3% over the first 8 to 11 cycles before the loop turns it. The loop then pulls the peak down with a time constant of 18.4 cycles (8% to 1.5% of error), while it raises a low peak about twice as fast. At tt the search stopped up to 17% above the settled peak, and the loop brought that down with a time constant of about 6 cycles.

| Run | Corner | Largest error after the hand-over | Cycles to within 1% | Time constant (cycles) |
|---|---|---|---|---|
| CI run of 1a4d24a, 15 samples | tt | +2.3 to +17.3% | 10 to 31 | 6.1 to 8.2 |
| CI run of 1a4d24a, 15 samples | ss_hot | -9.1 to +8.4% | 17 to 54 | 8.2 to 18.4 |
| CI run of 1a4d24a, 15 samples | ff_cold | +5.6 to +10.8% | 28 to 33 | 3.1 |
| Measuring run, samples 1 to 3 | ss_hot | -5.9, +10.1, +6.4% | 12, 62, 53 | 7.1, 18.4, 18.4 |
| Final runs, 5 samples | tt | +2.5 to +12.2% | 10 to 25 | |
| Final runs, 5 samples | ss_hot | -6.1 to +13.7% | 13 to 60 | |
| Final runs, 5 samples | ff_cold | -2.1 to +10.3% | 17 to 31 | |

From a whole cell's step of 15% at the slowest time constant, with 11 cycles for that rise, the wait is 1.5·(18.4·ln 15 + 11) = 91 cycles, and the slowest measured settling, 62 cycles, gives 93. The wait is 100 cycles. The peak's drift over the last 16 cycles before the check then stays well inside the 0.5% that the drift figure is judged against: at 92 cycles the measuring run's second sample would have drifted by -0.48%, and at 100 cycles by -0.29%. Every CI sample of 1a4d24a, read at 100 cycles after its hand-over, drifted by -0.15 to +0.08%.
In the final runs drift_pct read -0.014 to +0.036% at tt, -0.263 to -0.023% at ss_hot and +0.004 to +0.060% at ff_cold.

## Results

Every amplitude row holds in the final runs at the three corners:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| error_pct | -1.24 to 7.79 | -2.35 to 6.72 | -0.98 to 7.96 |
| passed | 1 | 1 | 1 |
| handover_ua | -15.0 to 15.4 | -22.3 to 21.7 | 32.8 to 58.8 |
| check_margin_mv | 66.2 to 75.0 | 65.3 to 76.4 | 67.0 to 73.9 |
| gm_code | 3 to 7 | 15 | 1 to 3 |
| cpu_min | 7.77 to 9.70 | 7.66 to 9.92 | 6.96 to 8.96 |

Each sample now simulates about 1.6 to 1.9 µs, against 2.6 µs, in 190,000 to 225,000 steps against 301,000 to 332,000. The samples took 17.5 to 19.5 CPU-minutes each in the CI run of 1a4d24a, with every core busy, and 7.0 to 9.9 here, three at a time beside other work. That is still above the 8 CPU-minutes a sample of the CI budget at tt and ss_hot. What remains is the Gm search (14 cycles a step, up to 70 cycles at ss_hot), the hand-over wait, which a faster loop at ss_hot would shorten, and the core start, which a stiffer fixed_bias would shorten.

The stand-in benches hold with the new amplifier: amplitude_handover reads -15.2, -36.3 and +23.9 µA at tt, ss_hot and ff_cold (15.7, 8.4 and 26.0 before), amplitude_loop_margin 72.9, 78.2 and 65.5° (73.2, 78.4 and 65.8 before), and amplifier_follow -0.02, 0.00 and -0.06 mV.

## Figures in the bench

The amplitude bench prints, in every sample:

| Figure | Meaning |
|---|---|
| core_start_cycles | whole reference cycles from core_enable until a cycle's mean tail current is within 2% of its mean in the cycle before the hand-over |
| drift_pct | the settled peak over the last 16 cycles before the check against the 16 cycles before them |
| handover_start_pct | the peak in the cycle before the hand-over against the settled peak |
| handover_largest_pct | the largest error of a cycle's peak after the hand-over |
| settle_cycles | cycles after the hand-over until every later cycle's peak is within 1% of the settled peak |

## Runs

- CI run of 1a4d24a: the profiled clean-clone CI run, whose fifteen amplitude samples kept their waveforms. The figures above were read from those waveforms, without a new simulation.
- Measuring run: `signoff sim -j 3 --corner ss_hot --samples 3 signoff/alktankclock.toml amplitude` on the working tree after 0735de3, with the switch, a core-start wait of 20 cycles and the hand-over wait of 128, schematic blocks with vco_core extracted.
- Final runs: `signoff sim -j 1 --corner C signoff/alktankclock.toml amplitude` at each corner with the waits of 42 and 100 cycles, the same netlist as the measuring run.
- Stand-in benches: `signoff sim -j 3 --corner tt,ss_hot,ff_cold signoff/alktankclock.toml amplitude_loop amplifier`, schematic.
- Core-start and charge-injection decks: the bias block, the extracted core with its pair shorted and the amplifier, run by hand with signoff's ngspice settings, not part of CI.
