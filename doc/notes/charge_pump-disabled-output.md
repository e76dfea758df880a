# Disabled pump kicked vctrl

With the bandgap's buffered vmid_clamp in place, the pump_off bench read 9.0 to 12.5 mV of |vctrl - vmid| against its 5 mV row, where the first cut read 2.85 mV. The pump's sources were off, but its steering switches still followed the PFD, and every up and dn edge coupled through their gate overlap and dumped the charge left on pout and nout into vctrl as 1 to 2 ns spikes.

Series switches of the steering switches' size now sit between the steering drains and vctrl, opened by enable. The bench reads 0.36 to 1.03 mV over the corners, and the up/down mismatch at code 1 moved from 2.39% to 3.34% at ss_hot against its 5% row.
