# Operating points with the varactor stopped on cosh

The .noise run of the tuning path and the AC run of the tank stopped with "out of range for cosh" in the varactor model. ngspice reached a valid operating point in the end, but the run helper treats every error message as a failure. From the default guess, the plain Newton start and then gmin stepping strayed to gate-to-well voltages of hundreds of volts, because the gates hang on 0.5 MOhm and vctrl on the filter's capacitors.

A .nodeset on the gates alone, and skipping the plain Newton start (noopiter), each cleared it at one lock point and failed again at the next. Every noise deck with the varactor now starts from the vco bench's guess: the bias block's own operating point, the bank's plates at their switches' levels and the varactors' inner nodes at vtune. The tuning path adds vctrl and vtune at the lock voltage and the gates at vbias_var.
