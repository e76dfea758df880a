# Loop bench: time step too small at ff_cold

With the regulator placed in the loop's deck, the clean-clone CI run of 533a7dd stopped its 100-cycle run at ff_cold at 754 ns of 887 ns, on a time step too small at the internal collector node of the bandgap's PNP (`xpll.xbias.xq1`). The hand run of the same tree at ff_cold had ended and locked (9.96 ps, 18.37 mW, model difference 12.25%, 314,195 steps). The two decks differed only in the reference's placement, by 25 fs, which the trials' last digits had moved. The run is therefore not robust to numerical noise at that corner, and the failure is the simulator's, not the loop's. Those runs were at trtol 1.

The cause has not been found. The first suspect is the core's second harmonic on the regulator's output, because vcore feeds the bias block's replica diodes for fixed_bias and cell_bias. The whole runs of this change carry 2.8 mV at 8 GHz on vcore at ff_cold (2.5 mV at tt, 2.0 mV at ss_hot) and 0.1 mV at 4 GHz, read over 800 to 840 ns of the bench's runs. No circuit change was tried, and no cut run of the failing deck was made, since that deck is not at hand and the failure was never reproduced.

The spare whole run that stood in for a cure has been removed, so the bench runs one whole deck at ff_cold as at the other corners. The evidence for this is two runs of the ff_cold deck at xtrtol 5 with the reference 1 ps apart, which both ended and read 9.979 and 9.980 ps, 8.80 and 8.81% and 18.369 mW (see the loop bench's note on trtol). A failure of this kind now fails the bench, and the next occurrence should be kept with its deck for a cut run.

Before this change, the two clean-clone runs of abdf4fc and of 30fcceb also ended at ff_cold (9.95 and 9.94 ps) without the spare.
