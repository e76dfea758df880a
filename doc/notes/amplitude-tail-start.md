# Amplitude bench: the core tail starts after the first Gm steps

The bias block now turns off the replica sinks of fixed_bias and cell_bias while core_enable is low, so fixed_bias rises to vcore and the amplitude amplifier, following it, holds core_bias there with the tail off. In the first co-simulated run at tt, core_enable rose at 188 ns and core_bias then fell from 1.50 V at about 2 V/us. The core's tail current was 0.02 mA at the first strobe of the Gm search (80 ns after core_enable), 0.26 mA at the second, 0.82 mA at the third and 1.43 mA at the fourth, and it had reached only 1.7 mA when the search handed over, 464 ns after core_enable. The search therefore judged a core far below its 2.8 mA search current at every step and enabled all four cells (gm code 15). Later runs at ss_hot and ff_cold did the same, and so did 14 of the 15 mismatch samples at the three corners (the other stopped on three cells), so the search's codes do not differ across corners. The amplitude loop then made up the difference by lowering the tail.

The rate is the amplifier's slew in its follower mode. Its first stage has 2 uA a side, degenerated through 400 kOhm, into a 0.8 pF Miller capacitor, and core_bias also carries the tail's gate. The detector wait of 8 reference cycles was sized for the detector, not for this start.

The sequencer now waits 128 reference cycles (1 µs) after core_enable before the first strobe of the Gm search, with the amplifier still following fixed_bias, so the search judges the tail at its 2.8 mA. The amplitude bench runs the sequence from the logic's reset and prints the chosen code (gm_code) and the peak that the search saw (search_peak_mv), so the effect of the wait shows there.
