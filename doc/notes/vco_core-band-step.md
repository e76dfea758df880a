# Largest band step over 90 MHz at ss_hot

The vco bench gave a largest step between adjacent bands of 80 MHz at tt, 66 MHz at ff_cold and 93 MHz at ss_hot, against at most 90 MHz. The largest step lies at the top of the range, where a fixed change of capacitance moves the frequency most (the step grows as the cube of the frequency), and at ss_hot the top band reaches 4.67 GHz with the varactor at its lowest.

The first attempt left it open: shrinking the bank's unit by about 5% alone brings the step under 90 MHz (87.2 MHz at ss_hot), but it raised the lowest frequency at tt to 3.442 GHz, above the coarse range's 3.45 GHz floor by less than its margin for wiring.

The second attempt, now in the core, shrinks the unit by 5% (the bank's squares from 5.75, 8.1, 11.5 and 16.2 um to 5.6, 7.9, 11.2 and 15.8 um) and grows the fixed capacitor from 12.2 to 12.45 um square, which lowers every band by about 1%. The vco bench then gave a largest step of 70.9 MHz at tt and 85.3 MHz at ss_hot, with the bands spanning 3.427 to 4.638 GHz at tt.
