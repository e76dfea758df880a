# Varactor slope off centre at ss_hot

The vco bench at ss_hot gave only 108 MHz of tuning from vmid up to 1.25 V for the band nearest 4.0 GHz, against 145 MHz needed, while the downward side gave 253 MHz. At tt the same varactor gave 155 MHz up and 244 MHz down, and at ff_cold 214 MHz up and 227 MHz down.

The cause is the kit's cap_var_lvt itself. Its C-V threshold moves by +0.112 V at the ss corner and by -0.112 V at ff, so with the gates biased at vmid + 0.3 V the steep part of the curve lands below vmid at ss. The curve is also lopsided: it reaches its minimum capacitance within about 0.2 V below the knee but keeps rising slowly above it, so even at tt the downward side is the larger one.

The first cut keeps the varactor large enough to meet the upward row at tt, which puts Kvco at 649 MHz/V there (569 at ss_hot, 738 at ff_cold). The bias ports cannot fix this inside the cell, because a divider from vbias_var can only lower a half's bias and so moves its slope further down. Raising vbias_var to vmid + 0.4 V was run once at tt and ss_hot with this varactor, and gave 215 and 214 MHz at tt and 222 and 167 MHz at ss_hot. With that bias the varactor can shrink by about a quarter, and two halves from a divider at vmid + 0.4 V and vmid + 0.2 V can flatten the slope.

The gates are now biased from vbias_var = vmid + 0.4 V (the bias block's string was changed from 2.67 to 3.56 kOhm between vbias_var and vmid). The vco bench then gave 204 and 227 MHz at tt and 222 and 167 MHz at ss_hot, down and up, so both tuning rows hold at every corner. Kvco at vmid rose to about 770 MHz/V at tt and 760 at ss_hot, which moves the loop's unity-gain frequency toward the top of its range. Splitting the varactor into two halves biased 0.2 V apart, which would flatten the slope, is still open.
