# Detector tracking at the process corners

detector_tracking is the amplitude at which peak equals reference on a 4 GHz sine, against the set value, within ±2% at -40, 27 and 125 C at each corner.

## First cut

Against the set value at the corner's own supply, the detector bench stayed within ±1.2% from -40 to 125 C at tt. The slow corner gave -2.29% at 125 C and the fast corner +2.0006% at -40 C, because the process shifts how far the crest current reaches into moderate inversion.

## Second attempt

The detector was rebuilt to read the differential amplitude (see the differential-detection note), and the tracking was redesigned with it.

- Followers, trough diodes and replicas are 16 um wide (four 4 um fingers) at L = 0.5 um, four times the first cut's width at the same currents. The crest current moves deeper into weak inversion.
- The replica densities are chosen for a flat temperature characteristic, not for zero error. A replica at density ratio k tracks the offset nVt·ln√(2πA/nVt) only in its temperature slope when k is near √(2πA/nVt)/√e, which is about 5. The reference replica runs at four times a crest follower's mean density and the trough replica at six times a trough diode's.
- The constant error left at those densities is taken by the shift string, which is 53 mV short of twice vset.
- The shift string's current is returned through its own copy. With a fixed sink from ibias, the trough replica's current was the sink less the string current, which followed the resistor corner: 2.1, 1.8 and 1.2 uA at ss_hot, tt and ff_cold, which spread the balance over 4.4%.

Intermediate figures of the sine bench, tracking (%) at -40, 27 and 125 C:

| Step | tt | ss_hot | ff_cold |
|---|---|---|---|
| Differential detector, 4 um devices, replicas at 7x | +2.8, +2.0, +0.4 | not run | not run |
| 16 um devices, replicas at 10x | +1.5, +0.2, -2.0 | not run | not run |
| 16 um devices, replicas at 4x (flat in temperature), string at twice vset | +9.0, +8.9, +8.7 | +7.1, +7.0, +6.8 | +11.3, +11.3, +11.3 |
| as above, string current returned through its own copy, trough replica at 6x, string 53 mV short of twice vset | 0.0, +0.02, -0.03 | -0.44, -0.40, -0.45 | +0.44, +0.47, +0.41 |

The oscillating tank (band 8, vtune at vmid, real bias, the detector bench's second part) then read 0.5% lower than the sine at tt and 1.1% lower at ss_hot, where the tank's common mode sits 0.72 to 0.80 V against the sine bench's 0.7 V. After the shift amplifier was resized for mismatch and the select gate got its capacitor, the tank gave -0.32, -0.30, -0.55% at tt, -1.45, -1.37, -1.67% at ss_hot and +0.63, +0.62, +0.39% at ff_cold. A 1 kOhm trim in the shift string (4 mV, 49 mV short of twice vset) centres the tank runs.

## Result

Tracking (%) at -40, 27 and 125 C with the trim:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| Sine drive (detector_tracking) | +0.47, +0.54, +0.53 | +0.02, +0.11, +0.11 | +0.95, +1.00, +0.97 |
| Oscillating tank, real bias (detector_tank_tracking) | +0.23, +0.24, -0.01 | -0.93, -0.84, -1.14 | +1.18, +1.17, +0.94 |

The tank's figure is the differential peak of outp - outn at which peak equals reference, interpolated between two runs that bracket it, against twice the vset that the bias block delivers in the same runs (797.8 to 803.6 mV).
