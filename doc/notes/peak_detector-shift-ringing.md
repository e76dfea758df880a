# Ringing of the level-shift amplifier in the peak detector

The amplifier that forces (5/9)*vdd across the sense string rang for about 600 ns after a 50 mV supply step at tt, with its Miller capacitor connected straight to the sense node. The sense string's own capacitance put the second pole too close to crossover. A 40 kOhm res_high_po in series with the capacitor moves the zero into the left half plane, and the same step now settles in about 100 ns with no ringing.
