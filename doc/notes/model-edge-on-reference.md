# Model: fdiv edge on the reference edge

A cooling ramp from 125 °C showed a 0.86 ns error in its first cycles with no slip. In lock the divided oscillator's crossing plus the divider delay falls exactly on the next reference edge, and the kernel took that edge as an event at the end of the step, cleared it and did not record it. The PFD then missed one fdiv edge and pumped up for a whole cycle. An fdiv edge that falls on the step's end is now left pending for the next step, where it pairs with its reference edge, and both ramps hold within 3 fs of lock with the design values.
