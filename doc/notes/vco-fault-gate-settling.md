# Gate settling under the bank-switch fault

With the bank's MSB switch gate tied low (the bank_switch_gate_low fault), the vco bench stopped at ss_hot on its first Gm-search run at band 8 and no cell: the varactor gates' mean stayed 5.3 mV from vbias_var after the four preset runs that the bench allowed, so the bench exited before band_overlap was judged, and signoff counts a crash as no catch. The faulted tank runs near 4.3 GHz with little swing there, and the preset iteration converges more slowly.

The bench now allows six preset runs. Runs that settle within four are unchanged.
