# Detector mismatch

The amplitude row runs five mismatch samples of the detector. A 1 mV offset between a follower and its replica moves the balance by 0.16% of the set value (the detector bench prints it as offset_pct_per_mv). The kit's matching constant for nfet_01v8 gives 1.2 mV of threshold sigma for each 16 um by 0.5 um follower, trough diode and replica, which by hand makes about 0.3% for the four of them. The shift amplifier's input offset and the mismatch of the PMOS copies scale the shift string's voltage directly.

A bench of one detector swept from 0.38 to 0.42 V a side (so that the balance comes from a single instance) was run with five samples at tt, 27 C:

| Shift amplifier | sense offset sigma (mV) | Tracking over the samples (%) | Tracking sigma (%) |
|---|---|---|---|
| 16/4 um lvt pair, 1 uA tails at L = 2 um | 4.7 | -1.21 to +1.65 | 1.29 |
| same pair, 0.5 uA tails at L = 8 um | 2.9 | -1.50 to +1.51 | 1.20 |
| 32/4 um lvt pair, 8/16 um mirror loads | 1.8 | -1.29 to +1.57 | 1.06 |

The split tails are joined by a 93 kOhm resistor, which turns any difference between the tail currents into input offset, so the tails are long devices. The design keeps the last row. With the 1 kOhm trim of the final design the same five samples gave -0.76 to +2.19% (sigma 1.11%), the shift of the mean being the trim's +0.5%. With a sigma near 1%, the detector takes a small share of the ±10% amplitude window.
