# Lock voltage preset off by tens of millivolts

The first signoff run of the loop bench with the whole loop on transistors gave 10.9 ps at tt, 46.4 ps at ss_hot and 57.9 ps at ff_cold over cycles 90 to 99. At ff_cold the error swung to -435 ps around cycle 30 and was still moving at cycle 99. vctrl settled 33 mV (tt) and 56 mV (ff_cold) below the preset lock voltage, so the loop had started about 40 MHz off frequency and not within the 10 mV that the bench intends.

A 200 ns run at tt with the pump off showed why. vtune fell from its preset of 0.885 V to about 0.846 V as the oscillation started, because the varactor couples the start of the swing into its wells, and C1 pulled it back to 0.882 V over about 30 ns. The 12 ns trial runs measured the frequency inside that dip but paired it with the preset voltage, so the secant search found a voltage about 35 mV too high.

Each trial now measures the mean vtune over the same window as the frequency, and the secant search runs on those measured voltages. The preset is the voltage found, since C1 settles there. The bench prints the difference between the preset and the vctrl that the loop settles to. The first runs with this search gave -0.5 mV at tt, -4.6 mV at ss_hot and 8.9 mV at ff_cold, with phase errors of 1.6, 22.4 and 37.5 ps over cycles 90 to 99. After the band bank's change, the CI run of commit 3cbfa2f gave -0.3, -3.8 and 8.4 mV, with 2.0, 13.7 and 24.3 ps.
