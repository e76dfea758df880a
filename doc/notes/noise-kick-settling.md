# Charge kicks left a slow frequency change

The first impulse-sensitivity runs read each kick's phase step as the change in edge delay between the cycles just before one kick and just before the next, 10 cycles apart. The delay still drifted by 2 to 8 fs a cycle at the end of each gap, and the drift grew and shrank smoothly with the kick's phase, so each kick also left a small frequency change that outlasted the gap. The drift added up to 20 fs a gap, about 2.5e10 rad/C, to the mean sensitivity.

The gap is now 16 cycles. A line is fitted to the edge delay over the last seven crossings of each gap, after the amplitude has recovered (it decays by about 0.7 a cycle), and the step is the jump between the lines before and after the kick at the kick's time. The frequency change of each kick is returned but not used in the budget, and its decay time was not measured. The tests include a synthetic run with steps and frequency changes together.
