# The detector reads the differential amplitude

The first cut held one side's crest on peak and compared it with ct plus the set half-amplitude. The NMOS-only tank carries a common-mode second harmonic that dips at every crest, so one side's crest above ct is only 0.93 to 0.96 of half the differential peak. On the oscillating tank (band 8, vtune at vmid, real bias) the ratio was 0.926 to 0.950 over the corners and -40 to 125 C, and the first cut's peak sat 43 mV below its reference at 836 mV differential at tt. A loop on one side's crest would settle 5 to 8% high.

The detector now subtracts a trough from the crest. Crest followers on outp and outn charge peak to the common mode at the crest plus half the differential amplitude, less their gate-source voltage. Diode-connected devices from the trough node to outp and outn discharge it to the common mode at the trough of the other side, which falls at the same instant, plus their gate-source voltage. A replica follower takes the trough node down to shift, a resistor string adds a fixed voltage derived from vset, and a second replica takes the top of the string down to reference. peak minus reference is then independent of the tank's common mode and of any even harmonic of it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Balance shift with a 7.5% common-mode dip at the crests, sine drive (%) | -0.19 to -0.29 | -0.19 to -0.29 | -0.20 to -0.29 |
| Tracking on the oscillating tank, -40 to 125 C (%) | -0.01 to +0.24 | -1.14 to -0.84 | +0.94 to +1.18 |
| One side's crest above ct over half the differential peak, tank | 0.926 to 0.930 | 0.930 to 0.930 | 0.938 to 0.950 |
| peak - reference per volt of differential amplitude (V/V) | 0.76 to 0.78 | 0.76 to 0.78 | 0.76 to 0.78 |

The detector's gain is twice the first cut's 0.39 V/V, because both the crest and the trough move with the amplitude. The amplitude loop's gain doubles with it. In the amplitude loop bench, whose stand-in oscillator carries no second harmonic and whose ideal vset is 2/9 of vdd, the loop settled at +0.66%, -4.99% and +6.09% of 800 mV at tt, ss_hot and ff_cold (the supply's ±5% is that bench's vset), with 2.1%, 0.2% and 6.8% overshoot after the step in tank loss and a hand-over step of 2.7 to 8.0 uA.

peak and reference stay where the first cut put them, 0.32 to 0.56 V over the corners and -40 to 125 C on the tank, which suits the comparator's and the amplifier's PMOS inputs. The set half-amplitude comes from vset, a high-impedance input from the bias block, through a two-stage amplifier that forces vset across 15 resistor units. A copy of that current runs through 28 units of the same resistor and a 1 kOhm trim between shift and the replica's gate, and a third copy takes it back out at shift, so the trough replica carries its own 3 uA at every resistor corner.
