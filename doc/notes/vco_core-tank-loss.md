# Tank resistance: small-signal and oscillating values differ

The vco bench measures the tank's differential parallel resistance at the band nearest 4.0 GHz two ways. The AC run at the bias point (pair on, its operating-point gm added back, so the pair's output conductance stays in) gave 205 Ohm at tt, 213 Ohm at ss_hot and 208 Ohm at ff_cold, below the budget of 300 to 360 Ohm. The oscillating run, read as Rp = pi V / (2 I) from the amplitude and the tail current, gave 335 Ohm at tt, 277 Ohm at ss_hot and 373 Ohm at ff_cold.

The AC value is pessimistic because it takes the varactor at the point of its C-V curve where the kit's well resistance peaks (small-signal Q near 8) and the pair in saturation with its full output conductance. Over a cycle the varactor spends part of the time in depletion, where its Q is 30 or more, and each device of the pair is off for about half the cycle. The amplitude follows the oscillating value. At ss_hot the core with all four cells reaches 773 mV at a 2.8 mA core and 974 mV at 4.5 mA (band 7, vmid), so the 800 mV set value is inside the amplitude loop's range there with about 20% to spare.

Use the oscillating value for the amplitude loop's range and the AC value as a bound. The varactor dominates the loss, so a smaller varactor (see the varactor centring note) raises both.
