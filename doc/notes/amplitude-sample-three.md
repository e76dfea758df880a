# Amplitude: the third mismatch sample on the drawn core

In the clean-clone run of 22d61c4, the first with the drawn core in every bench, the amplitude's third mismatch sample settled at 964.5, 956.0 and 965.9 mV at tt, ss_hot and ff_cold, 19.5 to 20.7% above the set 800 mV. In each the amplitude loop drove the core to 4.2 to 4.5 mA, near its 4.5 mA limit, and the pass test still passed with 154 to 158 mV of check margin. The other twelve samples settled within -5.8 to +6.8%.

The drawing changed the core's devices and their order in the netlist, so each seed now draws different mismatch values for every block, the peak detector's among them. Before the drawing the five samples spread from -5.9 to +9.4%, already close to the 10% window, so a draw near 20% says that the detector's mismatch leaves too little margin rather than that the drawing moved the amplitude. The step size is not the cause: without mismatch the bench read 1.358% at 50 steps a cycle and 1.349% at 30.

This is the first recorded attempt on the drawn core. The next is to size the detector's crest followers and trough hold for a smaller offset and to read the sample's detector error directly.

## Where the error sits

The five tt samples were run again on the tree of 9023cd9 (`signoff sim signoff/alktankclock.toml amplitude --corner tt`), with the same spread (-4.69 to +20.59%, sample 3 again the one outside). The saved node voltages split the error between the detector and the amplitude amplifier, without a new run:
- The detector's own error is where its peak output crosses its reference. The search strobes give it: in sample 3 the peak sat 53.7 mV below the reference at code 1 and 37.0 mV above it at code 3 with 912.5 mV of differential peak, and in sample 1 19.5 mV below it at code 7 with 770.1 mV. With the detector's 0.39 V a volt of differential amplitude, both put the crossing near 820 mV, about 2.5% above the set 800 mV.
- The amplitude amplifier settles where its own offset balances: the mean of peak minus reference over the 128 ns before sel_check was -9.3, -17.7, +85.0, -30.1 and +12.3 mV in samples 1 to 5. Sample 3's +85 mV at the peak node is about 200 mV of differential amplitude, which the loop reached only with the core at 4.19 mA.

So the miss is the amplitude amplifier's input offset, not the peak detector's, and the first attempt's reading was wrong. The amplifier's first stage is degenerated to about 3 uS (400 kOhm between split tails) so that its Miller capacitor stays at 0.8 pF, and at that transconductance a current mismatch of a few percent in its 2 uA loads and tails reads as tens of millivolts at its input. The next attempt is the amplifier's: larger load and tail devices, and less degeneration with a larger Miller capacitor for the same crossover near 1 MHz.

## Second attempt

The amplifier was redesigned for offset (one tail shared through equal resistors, 8/8 um loads and a 12/2 um input pair, a 1.47 pF Miller capacitor), as the note on the amplitude amplifier's input offset describes. Its settled peak minus reference is now within -6.2 to +4.5 mV over the tt and ff_cold samples, and every one of the fifteen mismatch samples lies within -5.3 to +8.4% (`signoff sim signoff/alktankclock.toml amplitude --corner C` at each corner on the working tree after b5a0f57), so the amplitude row is met. What remains of the spread is the peak detector's, and it is wider than the detector bench's own mismatch figures suggest.
