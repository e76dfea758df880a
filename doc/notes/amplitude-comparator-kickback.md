# Amplitude bench: comparator kickback through the detector's select gate

The amplitude bench's pass test reads the comparator with cmp_ref on the check tap. At ss_hot every mismatch sample flagged a calibration failure, although the peak node sat 55 to 85 mV above the check tap just before the strobe and the amplitude had settled within 5% of its set value. At tt the same test passed with margins of 43 to 78 mV. The first run of the bench, with the single-sided detector, had already read a 32 mV margin as "below" at tt, and every strobe of its Gm search was pushed the same way by 45 to 60 mV.

The clock edge couples through the comparator's PMOS input pair into both inputs. The peak node has its 0.5 pF hold capacitor right at the input. The reference and check taps reach the other input through the detector's select gate, a minimum transmission gate whose PMOS barely conducts at these levels, so while the latch resolves that input has little more than its wiring and the input gates. The comparator bench drives each input through 26 kOhm or 7.4 kOhm into 0.5 pF at the pin, so it cannot show this.

A deck of the comparator alone confirms it. With the inputs at 0.44 V plus a step through 26 kOhm and 0.5 pF, and at 0.44 V through 7.4 kOhm, 0.5 pF and then a copy of the select gate (NMOS 1/0.15 and PMOS 1/0.15), steps of 20, 50, 80 and 120 mV all read "below" at tt and at ss_hot. The node behind the gate rose from 0.44 V to 0.58 V (tt) and 0.61 V (ss_hot) within 0.15 ns of the clock edge. Without the gate, a 50 mV step read "above" at every common mode from 0.32 to 0.56 V at both corners.

The detector now carries a 0.5 pF capacitor on cmp_ref, matching the hold capacitor at the peak input, and select gates of 4/0.15 um, so that the kickback is common to both inputs. With it the pass test at ss_hot read "above" with a margin of 66 mV, where every sample had failed before. The amplitude bench prints the comparator's decision at the pass test (`check_above`) and the margin before the strobe (`check_margin_mv`) beside the logic's flag (`passed`).
