# Oscillator operating point at ff_cold

With the real bias block, the divider and the detector in the vco bench, the operating point before each transient failed at ff_cold. Newton's method from the default starting point did not converge, gmin and source stepping failed, and ngspice fell back to its transient operating point, which stopped before the bias block's output filters had settled: vbias_var came out at 1.048 V against 1.255 V from the bias block alone. On the way, the varactor's model printed overflow errors (cosh out of range), which the run helper rightly treats as a failure. The gates' `.ic` preset was not honoured by that fallback either.

Two starting guesses fixed it. With a band bit on, the bank's plates sit at 0 V through the switch, and the default guess left them far from it. The bench now gives each plate a `.nodeset` at its switch's level, and the varactors' inner charge node one at vtune. Every node of the bias block also starts from the bias block's own operating point, found first by a short run of the bias block alone with its loads (`bias_guess` in the bench). With both, the transient's operating point converges at every corner, and the gates' preset holds.

The two runs that need an operating point alone (the bias readout and the AC run) first solve it with the precharge switches closed, which ties the gates to vbias_var and leaves the DC point unchanged, because no DC current flows into the gates. The AC run then opens the switches and solves again from that point before it measures, so the measured tank and control node are those of normal operation. Opening them changed C3 by 2% and Rp by 3% at tt against a run with the switches closed.
