# Settling of the filtered references

The reference string was first fed with one branch current (about 6 uA) and each tap drove a two-pole RC filter with 6 pF and 3 pF. After a 1 us vdd ramp at tt the outputs took 87 us to settle within 1%. The string's current has to charge every filter capacitor, so each tap behaves as a current source into its resistance below and the filters' capacitance together, a time constant of several microseconds, and the two filter poles come on top.

Two changes brought the settling within the bias wait. The string now carries eight branch currents (46 uA), which cuts the taps' resistance by eight. The second filter stage has ten times the impedance of the first (60 kOhm with 10 pF, then 600 kOhm with 2 pF), so it barely loads the first and the two poles stay close together. The bias bench now reads 10.6, 14.2 and 7.9 us at tt, ss_hot and ff_cold against a 20 us wait, and at least 43.0 dB of rejection at 1 MHz.

Note that vbias_var leaves the block through 600 kOhm with 2 pF. A load that draws charge from it, such as the varactor's gate capacitors when they are precharged, will pull it down and settle through that impedance.
