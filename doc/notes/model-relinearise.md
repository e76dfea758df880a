# Model: frequency linearised at the reference edge

The second-order known-answer test (R1 and C1 alone, 0.28 MHz, damping 0.71) undershot by 6% of the step where the closed form gives 21%, and a negative step did not mirror a positive one. The kernel linearised the oscillator's frequency once a step, at the reference edge. With an error of either sign a dn pulse is still high at that edge, so the line was taken 0.8 V away from where the tuning voltage sat for the rest of the cycle, and the curvature of f(u) left a frequency error of about 2.5 MHz for 7.5 ns of every cycle. The frequency is now linearised again at the start of any segment where the tuning voltage has moved by more than 2 mV. The closed-form test then agrees within 0.6% of the step.
