# Gm search range at the search band

The first cut's four 0.4 mA cells on the 2.8 mA search core left the search no range: it ended on every cell at tt and short of the set value at ss_hot. The cells are now 0.6 mA each. Their tails are a 1:10 copy of cell_bias, which the bias block sets to 60 µA, and each cell's pair, drain switch and footer are 1.5 times the first cut's.

With those cells, the vco bench (real bias, divider and detector loads, gates settled, band 8 and vctrl at vmid, gates 0.40 V above vmid) gave these differential peaks.

| Corner | 0000 | 0001 | 0011 | 0111 | 1111 (mV) | Search stops at |
|---|---|---|---|---|---|---|
| tt | 451 | 622 | 778 | 901 | 997 | 0111 |
| ss_hot | 28 | 372 | 563 | 703 | 816 | 1111 |
| ff_cold | 677 | 844 | 970 | 1065 | 1140 | 0001 |

The search stopped above 800 mV at every corner, but only 2% above it at ss_hot, which could not carry the larger varactor that the tuning rows need (see the varactor tuning note). With the varactor 10% larger and its gates 0.32 V above vmid, the peak with every cell on at ss_hot fell to 817 mV. The search runs with the bank's MSB on, and that switch was the largest loss that could be changed. Doubling it (128 to 256 µm) raised the peak to 861 mV. A core pair 0.2 µm long instead of 0.15 µm gave 792 mV and was not kept.

With the final varactor, the gates 0.30 V above vmid and the wider MSB switch, the vco bench gave the following.

| Corner | 0000 | 0001 | 0011 | 0111 | 1111 (mV) | Search stops at | Cells spare |
|---|---|---|---|---|---|---|---|
| tt | 458 | 643 | 796 | 914 | 1005 | 0111 | 1 |
| ss_hot | 190 | 501 | 655 | 776 | 877 | 1111 | 0 |
| ff_cold | 637 | 819 | 950 | 1045 | 1120 | 0001 | 3 |

At tt the peak with two cells is 796 mV, so a small shift can move the stop between two and three cells, both of which leave a cell spare.

The loads cost little: without the divider and the detector the tank's resistance at band 8 and ss_hot rose from 185 to 188 Ω (AC run).

Note that at ss_hot the core alone (code 0000) hardly oscillates within the bench's 12 ns, so the search there always enables cells. The oscillating tank at the search's stop measures 266 to 348 Ω over the corners, from the peak and the tail current.
