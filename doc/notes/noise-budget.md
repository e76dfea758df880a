# Noise budget

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter and the oscillator's phase noise are estimates. They combine the oscillator's impulse sensitivity, measured with charge kicks in a transient, with device noise from .noise at operating points, and shape each source with the linear loop of the exact filter ladder. `model/noise.py` does all of it at one corner. `benches/noise.py`, the `noise` bench at tt, finds the lock point and the linearised loop as the model bench does and calls its `noise_budget(corner, point, loop)`. You can also run it on its own through a command bench (`python3 -m model.noise`), which prints the figures below and writes `noise_spectra.csv` in the run folder.

## Method

The oscillator runs at the lock point with the vco bench's deck (real bias, divider and detector loads, gates settled by the vco bench's rule). One transient carries 24 kicks of 20 fC into outp and 12 into ct, each in its own gap of 16 cycles. A second transient without kicks is the reference. The edge delay between the two runs is fitted with a line over the last seven rising crossings of each gap, and the jump between adjacent lines at the kick's time is the phase step. Six harmonics (four for ct) are fitted to the steps over the kicks' phases. outn's sensitivity is outp's shifted by half a cycle.

The noise of the core is read at 24 points of one cycle. Each point holds outp, outn and ct at their voltages from the reference run, and .noise reads the short-circuit current noise into each node from 1 kHz to 1 GHz. The density at 1 GHz is taken as white and folds in from every harmonic (the mean of h² S). What lies above it is slow noise and enters through the cycle's mean sensitivity (the square of the mean of h √S). The core is run twice, with the tail's replica fed by an ideal sink and by the bias block, and the difference is the bias block's share. The tank's loss is 4kT/Rp across outp and outn, with Rp from an AC run at resonance.

The tuning path is one .noise run of the bias block, the loop filter and the varactor with the tank held at its mean level. Its output is Kvco (vtune minus the gates' mean), because the varactor follows its gate-to-well voltage, and the per-device densities are summed by instance (filter, varactor, bias). The charge pump's current noise into vctrl is read with both currents steered there. White noise is scaled by the fraction of the cycle in which up and dn overlap (a PFD and pump transient at zero phase error), and slow noise by its square. The feedback converter's first inverter, self-biased at its trip point, gives an edge jitter from its integrated noise over its slope in the oscillating run. That is an upper bound, and the TSPC stages are not counted.

| Source | Shaped by |
|---|---|
| Oscillator core, tank loss, varactor gates, bias through the tail and vbias_var | 1/(1 + G) |
| Filter resistors | 1/(1 + G), from Kvco times vtune's open-loop noise |
| Charge pump | (2πN/Icp) G/(1 + G) |
| Feedback converter, reference | N G/(1 + G) |

G is the open loop of `pll.ladder` with half a reference period of delay. The jitter integrates 2 L(f) from 10 kHz to 40 MHz, each segment taken as a power law. The reference is taken as a clean crystal oscillator with a flat -150 dBc/Hz at 125 MHz. That is an assumption, not a simulation, and its share is printed apart and left out of rj_ps.

## Figures at tt

From the model bench at tt in the run of `.ci/run` on commit a07b064 (band 4, Gm code 7, vtune 0.873 V, 4.011 GHz, 942 mV peak, Kvco 912 MHz/V, Icp 243 µA). The ps figures by source were integrated from that run's `noise_spectra.csv` with `model.noise.jitter`, and the closed-loop L(1 MHz) read from the same file.

| Source | ps rms, 10 kHz to 40 MHz | Closed-loop L(1 MHz), dBc/Hz |
|---|---|---|
| Oscillator core | 0.173 | -114.5 |
| Tank loss | 0.033 | -130.9 |
| Varactor gate bias | 0.028 | -126.2 |
| Bias, through the tail mirrors | 0.570 | -102.7 |
| Bias, through vbias_var | 0.056 | -138.5 |
| Filter resistors | 0.185 | -115.1 |
| Charge pump | 0.163 | -115.2 |
| Feedback converter (upper bound) | 0.137 | -117.0 |
| Total (rj_ps) | 0.66 | |
| Reference at -150 dBc/Hz, apart | 0.157 | -115.8 |

The free-running oscillator gives -94.1 dBc/Hz at 1 MHz (pn_1mhz_dbc), which misses the stretch row's -110 dBc/Hz by 16 dB. The bias block's noise, mirrored into the core's and the cells' tails, still leads, through the tank's common mode and the varactor (see the tail common-mode note). The sinks' gate has been filtered at 160 kHz since the 23:45 run of this budget, which gave 1.73 ps and -85.0 dBc/Hz with it unfiltered. The amplitude amplifier is held at its hand-over state here, as in the loop bench. As a check of the sensitivity's scale, the tank's 4kT/Rp with a sine's sensitivity (Γrms² of 1/2) on the tank's charge swing (1.05 pF for 1.5 nH at 4.009 GHz, 942 mV) gave -122.8 dBc/Hz at 1 MHz by hand in the 23:45 run, against -122.6 dBc/Hz from the kicks.

![Phase noise by source](../phase_noise.png)

Phase noise at the oscillator by source, closed loop, with the free-running oscillator dashed, from the model bench's run at tt named above, drawn by `benches/plot_phase_noise.py` from that run's `noise_spectra.csv`; an estimate from .noise and impulse sensitivity, schematic.

## Not counted

The PFD's own edge noise is not estimated (its overlap gates the pump's noise, which is counted), nor are the TSPC stages or the amplitude amplifier, which is held at its hand-over state as in the loop bench. An enabled amplitude loop would suppress part of the tail's noise below its bandwidth of about 1 MHz. The kit's noise models are taken as they are.
