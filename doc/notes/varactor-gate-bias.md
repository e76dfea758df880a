# Varactor gate bias, precharge and settling

The varactor's gates are biased from vbias_var through 0.5 MΩ each (res_high_po, 0.35 by 538 µm), in place of the first cut's 5 kΩ. With about 9 pF on each gate (coupling capacitor, varactor and wiring), the resistors' noise is filtered from about 35 kHz. A CMOS switch (1 µm NMOS, 3 µm PMOS, about 2 kΩ near 1.2 V) ties each gate to vbias_var while precharge is high, so the gates can be charged while the sequencer holds the core off.

## Noise

The vco bench runs .noise on the bias block and the varactor's gate network, with the tank replaced by a source at its mean level, and reads the noise of the gates' mean level at 1 MHz. Multiplied by Kvco at the lock point, it gives the phase noise that the gates' bias adds.

| Corner | Noise at 1 MHz (nV/√Hz) | Kvco at lock (MHz/V) | Phase noise (dBc/Hz) |
|---|---|---|---|
| tt | 2.10 | 875 | -117.7 |
| ss_hot | 2.14 | 677 | -119.8 |
| ff_cold | 2.10 | 1005 | -116.5 |

The limit is -115 dBc/Hz at 1 MHz. These runs had the gates 0.30 V above vmid and the final varactor.

## Settling after the core starts

As the oscillation builds up, the varactor's non-linear charge pulls the gates' mean level down by about 0.1 V (0.105 V at tt for a 0.96 V differential peak), and the bias resistors bring it back with a time constant of about 4.5 µs. Until then the frequency is high by about Kvco times the shift, 70 to 100 MHz. The same happens, in proportion, whenever the amplitude moves.

Holding precharge high while the core runs does not shorten this. A 60 ns run at tt with precharge high through the start held the gates' mean 67 mV below vbias_var, because the switch rectifies the gates' 0.3 V swing. A 25 kΩ resistor in series with each switch was tried, and over 1.5 µs the gates stayed 92 to 105 mV below the settled vbias_var, because the switch path then drags the bias block's filtered output (about 0.6 MΩ) with them. It was not kept. The band search should therefore start about 20 µs (five time constants) after the core starts and the amplitude loop has settled.

## Bench preset

The vco bench does not wait for this settling. Each oscillator run presets both gates with `.ic` at vbias_var minus the shift measured in the finished run nearest in vtune, band and Gm code, and holds vbias_var at its operating-point value with `.ic` at the same time, so that the preset does not pull the bias block's filter. If the gates' mean over the measuring window then differs from vbias_var by more than 3 mV (2 mV for the lock point and Kvco runs), the run is repeated with the preset moved by that difference, up to four runs. The Kvco runs also correct each run's vtune by its residual, since a gate offset acts on the varactor as an equal and opposite change of vtune.
