# Threshold of the standard PMOS

A DC sweep at tt showed that sky130_fd_pr__pfet_01v8 needs about 1.1 to 1.2 V of Vsg for 20 uA at L = 0.5 to 1 um and any practical width, against about 0.65 V for pfet_01v8_lvt. A beta multiplier with a standard PMOS diode above the NMOS diode would need about 1.8 V and cannot work at 1.71 V. The cascoded up current of the charge pump would also leave no room above vctrl = 1.25 V.

The analog PMOS devices of bias and charge_pump (mirrors, cascodes, pair and tails) are therefore pfet_01v8_lvt at L = 0.5 or 1 um. Switches and logic keep the standard PMOS at L = 0.15 um, where its threshold is lower and the gate swings the whole supply.
