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

detector_tank is unchanged. The same presets on the tank bench, run at tt, 27 C with that corner's header and netlist outside signoff (extrapolating runs of 36 and 30 ns before the first measured run and of 30 ns before the second, measured runs of 50 ns), cut the CPU at tt, 27 C from about 315 s (a third of the 945 s of the three temperatures) to 102 s, but moved detector_tank_tracking from +0.61% to +0.87%, and d still drifted by 0.65 mV over the last 20 ns of the first measured run. The 300 ns figure of the tank bench is itself not settled. From the runs of `signoff sim signoff/alktankclock.toml detector_tank --corner tt`, with the windows ending at 250, 275 and 300 ns, it reads +0.74, +0.69 and +0.61% at 27 C and +0.38, +0.33 and +0.27% at 125 C. The oscillator drifts from 3.940 to 3.936 GHz and from 798 to 795 mV between 80 and 180 ns, while the reference slews down, and peak keeps rising by about 0.3 mV in 20 ns after 240 ns. That slow part is not in the detector's hold nodes, and its source has not been found, so the tank bench keeps its 300 ns until it is.
