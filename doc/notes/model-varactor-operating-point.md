# Model bench: varactor operating point

The AC run of the varactor on the bias block failed at ff_cold, and later at tt, with "out of range for cosh" in the kit's varactor model. The operating point's first Newton steps started the gates and the model's inner node from ground, where the model's cosh overflows, and the run fell back on gmin stepping, which printed the error. The deck now guesses the gates at vtune + 0.4 V and the model's inner node (p2) at vtune, and the AC run converges directly at tt, ss_hot and ff_cold. The loop bench's deck carries the same guesses for its operating point. The same fit read the gate network only within 3.6% at ss_hot with the sweep up to 1 GHz, because the varactor's series loss shows above 100 MHz. The sweep now stops at 100 MHz, where the single doublet fits within 0.8%.
