# Amplitude amplifier: input offset

The note "Amplitude: the third mismatch sample on the drawn core" (section "Where the error sits") traced the amplitude misses to the amplitude amplifier's input offset: the settled peak minus reference was -9.3, -17.7, +85.0, -30.1 and +12.3 mV in the five tt samples. The first stage ran 2 uA a side into w=2 l=2 mirror loads, its split tails were 8/2 um devices, and 400 kOhm between the sources brought its transconductance down to about 3 uS. A current mismatch of a few percent in the loads or tails therefore read as tens of millivolts at the input. The amplifier bench with 100 mismatch samples at tt gave a follower offset sigma of 24.2 mV and an amplitude sigma of 31.5 mV in the loop, 24.3 mV at the peak node.

## The change

- One tail of 4 uA, a copy of the bias diode, feeds both sources through two 127 kOhm resistors (res_high_po, 0.69 um wide). A tail mismatch is now common to both sides, and the resistors' mismatch acts on 0.25 V rather than a tail current.
- The mirror loads are 8/8 um in two fingers and the lvt input pair is 12/2 um, for matching.
- While enable is low, xsw bridges the two sources with 0.2 to 0.4 MOhm, which lightens the degeneration and the drop on the far resistor while the follower slews. In loop mode it is off. Without it the new stage was slower than the old one from the core-off level (below).
- The Miller capacitor is 1.47 pF for the higher transconductance, with the 10 kOhm zero resistor kept.
- At the hand-over both inputs fall by about 0.4 V, and the charge shed by the sources and the tail reached o1 before the larger mirror could answer. A 100 kOhm resistor in each gate slows the input edge, and 0.1 pF from od and from o1 to the tail node returns the tail's share to both sides alike.

## Figures

Amplifier bench, schematic, 100 mismatch samples a corner (`signoff sim signoff/alktankclock.toml amplifier --corner C --samples 100`, run with `-j 2` and a separate `--out` folder). The loop offset is the amplitude sigma times the bench's 0.77 V a volt.

| Corner | follow_mv | loop_ugf_mhz | loop_pm_deg | follower offset sigma (mV) | loop offset sigma (mV) |
|---|---|---|---|---|---|
| tt | 0.48 | 1.50 | 73.2 | 3.46 | 3.82 |
| ss_hot | 0.50 | 0.96 | 78.4 | 3.52 | 3.83 |
| ff_cold | 0.46 | 2.26 | 65.8 | 3.33 | 3.76 |

The old amplifier read 1.80, 1.16 and 2.67 MHz with 81.3, 84.8 and 75.9 degrees. The same bench copied outside the project with its level and detector centre moved from 0.385 to 0.3 V, no mismatch, read a gain of 75.4, 72.0 and 76.4 dB (the old amplifier 65.9, 62.2 and 67.2 dB) and a systematic offset under 1 mV at the three corners, so the inputs still work down to 0.3 V. Three sigma of the loop offset is now about 11.5 mV, 3.7% of the set amplitude.

Amplitude loop bench, schematic, no mismatch (`signoff sim -j 1 signoff/alktankclock.toml amplitude_loop --corner C --out DIR`), against the old amplifier:

| Corner | handover_ua | overshoot_pct | error_pct |
|---|---|---|---|
| tt | 15.7 (4.8) | 5.3 (2.1) | 0.56 (0.66) |
| ss_hot | 8.4 (2.7) | 0.7 (0.2) | -5.12 (-4.99) |
| ff_cold | 26.0 (8.0) | 13.7 (6.8) | 5.99 (6.09) |

Follower start, from a deck kept outside the project: the amplifier bench's follower and fixed_bias replica, with the core's tail device on core_bias and the replica's 28 uA switched on at 100 ns, so that fixed_bias falls from vcore. core_bias now falls at a steady 2.0, 1.9 and 2.0 V/us between 1.2 and 0.9 V at tt, ss_hot and ff_cold (the old amplifier started near 3 V/us and slowed to 1.2, 1.4 and 0.8 V/us there), with no overshoot, and the tail reaches 2.66 mA 0.53, 0.62 and 0.42 us after the release against 0.94, 0.92 and 0.92 us before. With xsw held off, the new stage fell at 1.3 and 0.8 V/us at tt and ff_cold and reached 2.66 mA only after 1.08 and 1.04 us. The core-start wait of 128 reference cycles is kept.

Amplitude bench, five mismatch samples a corner, schematic blocks with the extracted core (`signoff sim -j 5 signoff/alktankclock.toml amplitude --corner C`):

| Corner | Sample | error_pct | passed | check_margin_mv | core_ma | handover_ua | gm_code | cpu_min |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | -4.183 | 1 | 55.02 | 1.953 | 9.56 | 15 | 10.43 |
| tt | 2 | 8.246 | 1 | 73.46 | 2.302 | 10.26 | 15 | 10.74 |
| tt | 3 | 6.242 | 1 | 66.38 | 2.275 | 9.56 | 15 | 10.25 |
| tt | 4 | 0.802 | 1 | 70.00 | 2.469 | 16.17 | 7 | 10.95 |
| tt | 5 | 4.569 | 1 | 71.12 | 3.216 | 20.27 | 3 | 10.78 |
| ss_hot | 1 | -5.345 | 1 | 52.32 | 2.960 | 4.47 | 15 | 11.64 |
| ss_hot | 2 | 7.008 | 1 | 72.85 | 3.544 | 6.72 | 15 | 11.81 |
| ss_hot | 3 | 4.887 | 1 | 64.10 | 3.476 | 6.00 | 15 | 11.68 |
| ss_hot | 4 | -0.717 | 1 | 66.71 | 2.983 | 7.30 | 15 | 11.45 |
| ss_hot | 5 | 3.548 | 1 | 71.98 | 3.112 | 9.34 | 15 | 11.69 |
| ff_cold | 1 | -4.014 | 1 | 52.76 | 2.286 | 16.80 | 3 | 12.32 |
| ff_cold | 2 | 8.351 | 1 | 76.45 | 2.674 | 19.59 | 3 | 12.71 |
| ff_cold | 3 | 6.572 | 1 | 68.23 | 2.024 | 18.81 | 7 | 13.24 |
| ff_cold | 4 | 1.234 | 1 | 70.50 | 2.961 | 25.18 | 1 | 12.56 |
| ff_cold | 5 | 4.865 | 1 | 71.07 | 3.065 | 33.14 | 1 | 12.66 |

The saved node voltages of the tt samples give the amplifier's settled peak minus reference, the mean over the 128 ns before sel_check: -6.2, +4.2, -5.8, +0.4 and +0.6 mV in samples 1 to 5. At ff_cold they were -5.8, +4.5, -5.7, +0.7 and +0.7 mV. The ss_hot waveforms were not kept. The amplifier now moves the amplitude by 2% at most, and what is left of the spread lies outside it. Taking the amplifier's share out at 0.39 V a volt leaves -2.2, +6.9, +8.1, +0.7 and +4.4% at tt: in sample 2 the loop settled at 866.0 mV with the amplifier 4.2 mV high, so the detector balanced near 855 mV. Every netlist change draws new mismatch values for every block, so these samples are not the old samples 1 to 5. The detector's spread in these draws is well beyond the detector bench's sigma near 1%, and it is the next item to look at.

## Tries that were not kept

- A tail three times the bias diode (12 uA) with 12/12 um loads: the follower left the tail in triode at ff_cold, and the hand-over step read 105 uA, over the 100 uA row. The size came from device sweeps run without ngspice's hsa compatibility mode, in which the multi-finger bias mirror gives about a third of its current; signoff's runs use hsa, so such sweeps need `set ngbehavior=hsa`.
- 16/16 um loads on that tail: a loop offset sigma of 3.6 mV over 60 samples, but the slower mirror let the follower overshoot to 5.6 mA of tail at tt.
- 12/12 um loads on the 4 uA tail with a 1.15 pF Miller capacitor: 3.7 mV over 40 samples, but 57.8 degrees at ff_cold and a hand-over step of 102 uA there. With 8/8 um loads the step was still 95 uA.
- A 30 kOhm zero resistor to win back margin: 77 degrees at ff_cold, but the hand-over step rose to 84 to 87 uA, since o1 was less firmly held.
- On the 1.15 pF version with 8/8 um loads, the gate resistors alone read 48 uA at ff_cold and the two 0.1 pF capacitors alone 42 uA; both together read 28 uA but left 59.5 degrees, which the 1.47 pF capacitor restores. The hand-over figures of these tries came from the amplitude loop deck run directly with ngspice on each candidate, and their margins from the amplifier bench.

The larger input pair and its gate resistors also load the detector's peak and reference nodes through the input select. The detector_tank bench, which holds the amplifier as a load, read 0.27 to 0.73% at tt and 1.18 to 1.47% at ff_cold over -40, 27 and 125 C (`signoff sim signoff/alktankclock.toml detector_tank --corner C` on the working tree after b5a0f57), against -0.08 to 0.16% and 0.91 to 1.11% with the earlier amplifier, inside its ±2% row. ss_hot was not rerun.
