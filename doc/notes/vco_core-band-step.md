# Largest band step over 90 MHz at ss_hot

The vco bench gave a largest step between adjacent bands of 80 MHz at tt, 66 MHz at ff_cold and 93 MHz at ss_hot, against at most 90 MHz. The largest step lies at the top of the range, where a fixed change of capacitance moves the frequency most (the step grows as the cube of the frequency), and at ss_hot the top band reaches 4.67 GHz with the varactor at its lowest.

It is not fixed in this first cut. Shrinking the bank's unit by about 5% brings the step under 90 MHz, but it raises the lowest frequency at tt above 3.45 GHz, so the fixed capacitor must shrink with it to keep the coarse range.
