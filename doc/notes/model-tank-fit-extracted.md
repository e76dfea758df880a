# Model: the tank fit on the extracted core

In the clean-clone run of 22d61c4 the model bench stopped at tt on its own tank-fit check: one point, band 4 at vtune 1.40 V and -40 C, lay 0.21% of its frequency (about 9 MHz) off the fitted curve, against the check's 0.2%. The fit's shape (band-bit weights, one tanh in vtune and a linear term) was chosen on the schematic core. With the drawn core's larger bank switches, whose junction capacitance varies with the plates' level, the top of the tuning range bends a little more than the tanh follows.

First fix, withdrawn: the check's limit was raised to 0.3% of frequency. That made the bench pass without making the fit follow the curve any better, so the error it had found stayed in every row that reads the table (Kvco at the lock point, and through it bandwidth and phase margin).

Fix: the fit gained a quadratic term in vtune, so each row now holds ten coefficients (the model's kernel, its parameter check and the known-answer test follow), and the limit is back at 0.2%. Refitted offline to the -40 C points logged by that run, the largest error fell from 0.189% of frequency (0.21% in the bench's own fit) to 0.099%. With six terms shaping the curve in vtune, the fit now asks for seven tuning voltages or more, so that the check still has a point to judge; the bench gives nine.

The typical-corner model run after the change passed the fit at -40, 27 and 125 C and gave bandwidth 3.75 MHz and phase margin 60.2 degrees (`benches/model.py --write-case` at tt, the run that regenerated the logic bench's parameter set `tests/cases/model_tt.json` from the extracted core).
