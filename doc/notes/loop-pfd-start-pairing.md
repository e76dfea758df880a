# Loop start with the PFD paired the wrong way

With the whole loop on transistors at tt (`benches/loop.py`, whole deck, lock voltage preset within 2 mV), the run slipped a cycle at the start: vctrl fell from 0.88 to 0.11 V within ten cycles, the phase error grew to 4.1 ns and wrapped, and the phase error over cycles 90 to 99 was still 164 ps.

A 60 ns run of the same deck showed the cause. The reference led fdiv by 1 ns as intended, but dn rose at every fdiv edge and stayed high for 7.2 ns until the next reference edge, while up lasted only the 250 ps of the reset. The PFD had powered up with dn set, so it paired each fdiv edge with the following reference edge and read the 1 ns lag as a 7 ns lead. Both pairings are steady states of a tri-state PFD for a periodic input, and the development run with a behavioural oscillator had powered up the other way by chance.

The bench now adds one extra reference pulse in the low half of the cycle before the pump is enabled. A reference edge resets the dn state, or leaves the up state as it is, so from the next cycle on each reference edge is paired with the fdiv edge after it. The pump is still off and the lock detector still in reset at that time. In the product the sequencer starts the pump after the band search, and the pairing that the PFD is in at that moment can cost one slip during acquisition, which the lock detector waits out.
