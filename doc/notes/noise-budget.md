# Noise budget

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter and the oscillator's phase noise are estimates. They combine the oscillator's impulse sensitivity, measured with charge kicks in a transient, with device noise from .noise at operating points, and shape each source with the linear loop of the exact filter ladder. `model/noise.py` does all of it at one corner. `benches/model.py` calls its `noise_budget(corner, point, loop)` at tt. You can also run it on its own through a command bench (`python3 -m model.noise`), which prints the figures below and writes `noise_spectra.csv` in the run folder.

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

From the run of 2026-12-21 at 23:45 UTC (`python3 -m model.noise` through a command bench with every leaf block, band 4, Gm code 7, vtune 0.963 V, 4.009 GHz, 942 mV peak, Kvco 885 MHz/V, Icp 242 µA, overlap 1.56% of the cycle, Rp 204 Ω, unity-gain frequency 3.90 MHz and 60.5° on the filter's design values). The run took 2.9 CPU minutes.

| Source | ps rms, 10 kHz to 40 MHz | Free-running L(1 MHz), dBc/Hz |
|---|---|---|
| Oscillator core | 0.162 | -106.3 |
| Tank loss | 0.031 | -122.6 |
| Varactor gate bias | 0.025 | -118.1 |
| Bias, through the tail mirrors | 1.702 | -85.0 |
| Bias, through vbias_var | 0.052 | -130.3 |
| Filter resistors | 0.171 | |
| Charge pump | 0.174 | |
| Feedback converter (upper bound) | 0.144 | |
| Total (rj_ps) | 1.73 | -85.0 (pn_1mhz_dbc) |
| Reference at -150 dBc/Hz, apart | 0.165 | |

The total misses the specification's 1.5 ps, and the oscillator misses the stretch row's -110 dBc/Hz by 25 dB. The bias block's noise, mirrored into the core's and the cells' tails, moves the tank's common mode and with it the varactor (see the tail common-mode note). The amplitude amplifier is held at its hand-over state here, as in the loop bench. As a check of the sensitivity's scale, the tank's 4kT/Rp with a sine's sensitivity (Γrms² of 1/2) on the tank's charge swing (1.05 pF for 1.5 nH at 4.009 GHz, 942 mV) gives -122.8 dBc/Hz at 1 MHz by hand, against -122.6 dBc/Hz from the kicks.

![Phase noise by source](../phase_noise.png)

Phase noise at the oscillator by source, closed loop, with the free-running oscillator dashed, from the typical-corner run above, drawn by `benches/plot_phase_noise.py` from that run's `noise_spectra.csv`; an estimate from .noise and impulse sensitivity, schematic.

## Not counted

The PFD's own edge noise is not estimated (its overlap gates the pump's noise, which is counted), nor are the TSPC stages or the amplitude amplifier, which is held at its hand-over state as in the loop bench. An enabled amplitude loop would suppress part of the tail's noise below its bandwidth of about 1 MHz. The kit's noise models are taken as they are.
