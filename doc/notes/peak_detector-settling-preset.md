# Settling presets of the detector bench

The detector bench drives eight detectors with a 4 GHz sine and reads peak minus reference (d) at each amplitude. It ran 300 ns from the plain operating point and averaged the last 50 ns. That operating point has no swing, so trough, shift, gref and the reference taps sit about 0.35 V above their levels with the swing. When the swing starts, the taps slew down on their 2 uA sinks into the 0.5 pF on cmp_ref for about 100 ns. The step in gref also kicks the shift amplifier through the copies' gate-drain capacitance, and its loop takes about a microsecond to recover. At 300 ns the sense node was still 0.16 mV below its level, which left d about 0.27 mV high at tt, 27 C.

## Presets

Each detector now starts its measured run with peak, trough and shift preset by `.ic`. The operating point then puts gref, the taps and the shift amplifier where those levels hold them, so nothing slews and the amplifier is not kicked. The presets are computed in every run, at its own corner and temperature:

1. The operating point gives the first presets.
2. A 36 ns run from them is sampled at 12, 24 and 36 ns, and Aitken's rule gives the level that each node approaches.
3. A 24 ns run from those levels is sampled at 8, 16 and 24 ns in the same way.
4. The measured run starts from the second levels, lasts 30 ns and averages from 10 to 30 ns (the ripple from 20 to 30 ns).

peak and trough ripple by about ±2 mV within a cycle, so they are sampled at the sine's zero crossing, which is the phase at which a run starts. A preset of the cycle average kicked peak up by 1.9 mV at the start. shift is averaged over one cycle instead, because gref sits above it on the 187 kOhm string with a time constant near 25 ns and must start at the string's mean level.

The measures and the figures are computed in the deck's control block after the last run, since a `.meas` line would also run after each short run.

## Result

Figures on the schematic from `signoff sim signoff/alktankclock.toml detector --corner tt` and `--corner ss_hot`, before and after the change:

| Corner, temperature | detector_tracking (%) | detector_harmonic (%) | detector_check | d at 0.40 V (mV) |
|---|---|---|---|---|
| tt, -40 C | +0.472 → +0.517 | -0.192 → -0.176 | 1 → 1 | -2.94 → -3.23 |
| tt, 27 C | +0.543 → +0.585 | -0.231 → -0.218 | 1 → 1 | -3.36 → -3.62 |
| tt, 125 C | +0.529 → +0.561 | -0.287 → -0.279 | 1 → 1 | -3.21 → -3.41 |
| ss_hot, -40 C | +0.016 → +0.095 | -0.193 → -0.163 | 1 → 1 | -0.10 → -0.59 |
| ss_hot, 27 C | +0.105 → +0.184 | -0.232 → -0.205 | 1 → 1 | -0.64 → -1.14 |
| ss_hot, 125 C | +0.114 → +0.189 | -0.287 → -0.262 | 1 → 1 | -0.68 → -1.15 |

Every figure moves the same way, by the shift amplifier's residual at 300 ns. The old deck run for 900 ns with the window moved to 850 to 900 ns (ngspice on the deck that signoff wrote for that corner) gives figures nearer the settled ones:

| Corner, temperature | detector_tracking (%) | detector_harmonic (%) | d at 0.40 V (mV) |
|---|---|---|---|
| tt, 27 C | +0.586 | -0.217 | -3.63 |
| ss_hot, 125 C | +0.138 | -0.273 | -0.84 |

At tt the presets read the 900 ns figures within 0.001%. At ss_hot the shift amplifier settles more slowly and its level with the swing differs slightly from its operating point. A deck of one detector at 0.40 V a side, run by ngspice for 2 us at ss_hot, 125 C, read d = -0.52, -0.86, -0.92 and -0.88 mV averaged over the 100 ns from 300 ns, 900 ns, 1.2 us and 1.9 us, against -1.15 mV with the presets. The preset figures at ss_hot therefore sit about 0.05% of tracking above the settled ones, where the 300 ns figures sat about 0.03% below. Both errors are small against the ±2% and ±0.5% limits, and the check row is unchanged.

The three-temperature bench took 621 s of CPU at tt and 603 s at ss_hot before, and 127 s and 141 s after (`/usr/bin/time` on the whole `signoff sim` command, this machine).

## The tank bench

The tank bench's 300 ns figure is not settled, for two reasons found at tt, 27 C on the schematic with the drawn core.

The amplitude amplifier on peak is the slow part. In this bench its output drives only 1 pF, so it is open-loop and saturated, and its first stage (o1 on the 1.47 pF Miller capacitor, the sources on 127 kOhm) drifts for about a microsecond after its inputs move. The input device's gate current reaches peak through the select switch and the 100 kOhm gate resistor and holds peak 3 to 5 mV below its level. On a 4 GHz sine at 0.425 V a side, peak was settled by 160 ns with no load or with the comparator alone, and with the amplifier on it read 430.9 mV at 160 ns and 435.25 mV at 1 us against 435.28 mV. On the tank, peak less the crest moved from -664.3 mV at 240 ns to -659.6 mV at 1.16 us while the crest stayed within 2 mV.

The varactor gates start at vbias_var. When the swing builds, the outputs' mean falls by about 110 mV and the gates follow through the coupling capacitors to about 104 mV below vbias_var, from which they return through 0.5 MOhm over microseconds. Every 300 ns run therefore oscillates near 3.94 GHz rather than the 3.85 GHz of the settled tank at tt, 27 C.

The earlier preset trial failed on both. Its extrapolating runs read peak while the amplifier pulled it, and its 50 ns measured runs ended inside the recovery from the tank's start, in which peak and trough drift on their sinks until the swing builds and then return with a time constant of 30 to 35 ns.

| Run, tt, 27 C | Balance estimate (mV) | Tracking (%) |
|---|---|---|
| Bench as it was, 300 ns | 812.7 | +0.61 |
| Plain start, one current, 600 to 1160 ns | 809.7 | +0.24 |
| Hold nodes and gates preset, one current, 200 to 580 ns | 810.6 | +0.34 |
| Preset bench, 150 ns measured runs | 810.1 | +0.28 |

The single-current estimates extrapolate to the balance at 0.776 V/V.

## The tank bench as built

Each run of the tank bench now starts with two short runs with the amplitude amplifier disabled, of 40 and 45 ns. From each, the hold nodes (peak, trough and shift) are averaged over the cycle before a third, two thirds and all of the run, and Aitken's rule gives the level each approaches. The varactor gates' preset is moved against their residual from vbias_var. The measured runs start from those presets by `.ic`, with the amplifier enabled, and last 150 ns, read over their last 40 ns. Each corner and temperature computes its own presets.

Both benches were run on the same tree by `signoff sim signoff/alktankclock.toml detector_tank --corner tt,ss_hot,ff_cold -j 3` (schematic, with the drawn core, this machine at a load of 3 to 6):

| Corner | 300 ns bench, tracking at -40 / 27 / 125 C (%) | Preset bench (%) |
|---|---|---|
| tt | +0.734 / +0.612 / +0.272 | +0.262 / +0.282 / +0.083 |
| ss_hot | -0.197 / -0.270 / -0.635 | -0.656 / -0.609 / -0.860 |
| ff_cold | +1.471 / +1.428 / +1.181 | +1.219 / +1.185 / +1.046 |

The preset bench's figures sit 0.14 to 0.47 points below the 300 ns bench's at every point, which is the amplifier's pull on peak and the tank's start that the 300 ns runs had not left behind. At tt, 27 C the preset bench reads within 0.1 points of runs of 600 ns to 1.2 us. The nine runs took 1,751 s of CPU against 2,545 s for the 300 ns bench, about 9.7 against 14.1 CPU-minutes a corner, which is still above the bench's share of its budget (15 a corner with the detector deck's 3.5). Most of what is left is the 30 to 35 ns in which the hold and tap nodes recover after each start of the tank.
