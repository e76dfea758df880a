# Noise budget: the tank's AC run fell back to gmin stepping

The noise budget failed at tt on the landed tree (the model bench of 67edd8d, run with `signoff sim` at tt): the AC run for the tank's loss printed "out of range for cosh" in the kit varactor's charge branch three times and the run was failed. The deck's operating point started from the bias block's guess with the tank's nodes at ground, Newton did not converge, and the varactor's model overflowed during dynamic gmin stepping before true gmin stepping recovered.

The tank's nodes (outp, outn and ct) now start at the outputs' mean from the impulse-sensitivity run. The operating point then converges directly. On the failing deck this gives a tank conductance at resonance of -3.2304 mS against -3.2302 mS after gmin stepping, and the same control-node capacitance (2.189 pF), and starts of 0.70 V and 0.88 V give the same result within 0.05%.
