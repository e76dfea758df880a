# vco bench: the AC run's operating point on the extracted core

After the core was drawn, the vco bench's AC run at the lock point (the whole oscillator with its bias and loads, precharge on, then released) failed at ff_cold on band 0 and band 2 and at tt on band 4. The operating point did not converge directly, and the dynamic gmin steps that ngspice tries next drove the varactor's model out of range (`cosh` of 700 and more in its gate charge). True gmin stepping then found the point, but the bench treats every error line as a failed run. Different convergence aids gave control-node capacitances from 1.47 to 2.20 pF on the same deck, so the point was not well defined there.

A gmin of 1e-15 S cleared the tt case (the capacitance and the resonance conductance agreed with the stepped result to five digits) but not ff_cold. The fix takes the control node's capacitance from an AC run of the varactor alone on the bias block, with the tank held at its mean level, as the model bench and the gate-noise run already do. It read 2.58 pF at ff_cold on band 2, against 2.59 pF from the whole-oscillator run before the core was drawn. The tank's loss at the lock point is now printed from the oscillating run itself (pi times the differential peak over twice the tail current, `rp_lock_ohm`), as the Gm search's figure already was. The noise budget's own AC run of the tank keeps the small gmin.
