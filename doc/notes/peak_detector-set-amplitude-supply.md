# The detector's set amplitude comes from vset

In the first cut the replica gate was ct plus (2/9)*vdd, made from ratios of identical res_high_po units, so the set value moved with the supply. At ss_hot (1.71 V) the detector bench settled at -7.2% of 800 mV and at ff_cold (1.89 V) at +7.1%, of which about 5% was the supply.

The detector now takes the set half-amplitude from vset, a high-impedance input that the bias block drives from its reference. An amplifier forces vset across 15 resistor units, and the same current through 28 units sets the shift between the trough and the reference replica's gate (see the differential-detection note). The supply no longer enters, and the set value follows vset exactly as long as vset holds. The detector bench feeds vset from an ideal 0.4 V source through 10 kOhm, and the tank bench reads tracking against twice the vset that the bias block delivers in the same run.
