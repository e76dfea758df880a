# Amplitude: the third mismatch sample on the drawn core

In the clean-clone run of 22d61c4, the first with the drawn core in every bench, the amplitude's third mismatch sample settled at 964.5, 956.0 and 965.9 mV at tt, ss_hot and ff_cold, 19.5 to 20.7% above the set 800 mV. In each the amplitude loop drove the core to 4.2 to 4.5 mA, near its 4.5 mA limit, and the pass test still passed with 154 to 158 mV of check margin. The other twelve samples settled within -5.8 to +6.8%.

The drawing changed the core's devices and their order in the netlist, so each seed now draws different mismatch values for every block, the peak detector's among them. Before the drawing the five samples spread from -5.9 to +9.4%, already close to the 10% window, so a draw near 20% says that the detector's mismatch leaves too little margin rather than that the drawing moved the amplitude. The step size is not the cause: without mismatch the bench read 1.358% at 50 steps a cycle and 1.349% at 30.

This is the first recorded attempt on the drawn core. The next is to size the detector's crest followers and trough hold for a smaller offset and to read the sample's detector error directly.
