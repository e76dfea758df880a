# Loop phase error from the varactor's slow gate bias

The loop was closed first with a behavioural oscillator and dividers and the PFD, pump, filter, bias and lock detector on transistors (`benches/loop.py --behavioural-from vco`, tt, 100 cycles). It locked, and the phase error over cycles 90 to 99 was at most 57.6 ps and still falling, with the fdiv edge ahead of the reference.

Swapping in the transistor oscillator (`--behavioural-from div2`, then `buffer`, `div16`, and the whole loop) left the loop locked but with 214, 129, 128 and 113 ps over cycles 90 to 99. In every one of these runs vctrl kept rising through the run, by about 60 mV, while the phase error held at 110 to 175 ps: the loop was tracking a frequency ramp, not settling.

The cause was the varactor's gate bias. The gates are AC-coupled to the tank through 6.5 pF and biased through about 50 kOhm, a time constant of about 330 ns. As the oscillation starts, the varactor's non-linear charge pulls the gates' mean level down to about 1.06 V, and the bias resistor brings it back to vbias_var over the next microsecond. A run of the oscillator alone at tt with band 7, vtune 0.83 V and Gm code 7 showed the frequency falling from 3.933 to 3.881 GHz over 400 ns with 50 kOhm, and settling within about 150 ns with 5 kOhm.

The bias resistors are now about 5 kOhm. By a hand estimate their thermal noise on the gates at 1 MHz offset is about 9 nV/rtHz against 13 nV/rtHz for the 50 kOhm pair, because the gate node's corner moves up with the lower resistance. They lower the tank's resistance by about 3%.

The first development run with the oscillator on transistors and behavioural dividers also started badly: vctrl fell from 0.86 to 0.16 V within four cycles before the loop recovered. The behavioural toggle chain that stood in for the dividers starts in an arbitrary state, so its first edges came at the wrong times. The runs with the CML divider on transistors did not show this.

With 5 kOhm the gates still move by tens of millivolts while the oscillation builds up, which the short trial runs of the loop bench would read as a frequency error. The bench therefore presets the gates' charge as it presets C1: each trial measures how far the gates' mean level moved from rest, and the next run starts the gates that much the other way. After the Gm trials the shift left is a few millivolts. With this preset and the pairing fix, the whole loop at tt settled to 8.9 ps over cycles 90 to 99 (pump code 2, before the vtune fix of the next note).
