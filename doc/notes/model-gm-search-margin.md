# Model: the Gm search at tt stops at the set amplitude

At tt the search at band 8 and vmid reads 802 to 804 mV on code 3 against the 800 mV set amplitude. One run of the short model bench had its gates 6.8 mV above vbias_var on that code, read 800 mV, and went on to code 7. Code 7 lifts the amplitude at the lock point from 845 to 965 mV, Kvco falls from 975 to 873 MHz/V, and the model's bandwidth moves by about a tenth (phase margin 61.2 against 60.3°).

The amplitude moves by about 0.5 mV a mV of gate offset, so the model's search runs settle the gates within 2 mV, as the model bench always did, and read code 3 again. The product decides on the detector and comparator, not on the ideal amplitude, so their offsets decide between codes 3 and 7 at tt, and the bandwidth row follows. The model benches follow the search's rule on the ideal amplitude, as before.
