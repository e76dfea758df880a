# Oscillator start point failed to converge at ff_cold

The first vco bench run at ff_cold stopped at band 2, vtune 0.45 V. The operating point before the transient went through gmin stepping, which failed with a singular matrix at the varactor's internal node before source stepping found a solution, and the run helper treats that message as a failure.

A shunt of 1e12 Ohm from every node (rshunt) made the point converge but moved the tt amplitude at band 8 from 937 to 892 mV and the frequency by 5 MHz, and 1e9 Ohm moved the frequency to 4.9 GHz. The kit's varactor is a charge-defined capacitor, which ngspice carries on an internal node, and the shunt discharges that node. The bench now uses 1e15 Ohm, which converges at that point and gives the same amplitude as no shunt at tt (937 mV) to within 0.1 mV.
