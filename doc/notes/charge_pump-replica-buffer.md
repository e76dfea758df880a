# Replica buffer output current

The buffer that holds the dummy node at vctrl has a class-A output stage: an NMOS common source that can sink several hundred microamperes and a 60 uA PMOS source. The dummy node must supply the down current whenever up is steered to vctrl and down is not. In the pump bench with up held on at tt, the dummy node fell to 0.05 V because 320 uA cannot be sourced. In a loop this happens only for the length of an up-only pulse, and the 1 pF capacitor on the dummy node limits the droop to about 0.26 V for each nanosecond of phase error.

This has not been fixed. If the spur or acquisition benches show charge sharing from it, a capacitively coupled class-AB output (the PMOS gate AC-coupled to the first stage's output and biased through a large resistor) is the intended fix. The buffer's input pair uses low-threshold PMOS in weak inversion, and its input range ends near 1.2 V at 1.71 V, so the dummy node also lags vctrl at the very top of the window at ss_hot.
