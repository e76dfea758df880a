# Flow slow-corner slack

The first run of `pll_ctrl` through the stock flow missed setup at the slow corner (ss_100C_1v60, 8.0 ns on ref_in, 5% derate) by 7.61 ns. The platform's full-adder map had built the counters' adders as ripple chains. With the map left out and the adders left to ABC, the slow corner still read -0.61 ns (`signoff sim signoff/alktankclock.toml flow --corner tt`). Changes to the flow's settings did not close it.

The failing path was in the band search, and it took one reference cycle from the second flip-flop of the Gray synchroniser to `band`. It ran through the Gray-to-binary decode, the subtraction of the window start, the comparison with 256, the error subtractions and the comparison of the two errors.

The RTL now registers the decoded count, and registers the difference from the window start again before the comparisons. Both samples of a window pass through the same registers, so the window stays exactly 256 reference cycles long. The second register holds the sample of the cycle before DECIDE, so the count's timer is loaded with 255 rather than 254, and each trial takes one cycle more (about 1,326 cycles for the whole search instead of 1,321). The unit tests of the band search fail with either 254 or 256, so they check the window length. No test expectation changed.

| Figure | Before | After |
|---|---|---|
| route_violations | 0 | 0 |
| slack_slow_ns | -0.6087 | 0.2726 |
| slack_fast_ns | 0.0859 | 0.0987 |
| cell_count | 1858 | 1561 |
| area_um2 | 14752 | 13128 |
| power_mw | 3.650 | 3.710 |

Each slack is the worse of setup and hold at its corner. At the slow corner, setup now reads 0.347 ns and its worst path ends at the `wide_clear` output against the 2.0 ns output budget. The worst hold is 0.273 ns. The worst path into `band` has 1.41 ns left, and the registered count has 1.69 ns. The run took 3 min 18 s of wall time with three cores.
