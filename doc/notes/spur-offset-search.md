# Spur bench: static offset search and ripple fit

The spur bench holds the reference and fdiv at the loop's static offset, so the search for that offset must read the pump's net charge and not a start-up transient. Three faults were found while the bench was built.

The first search ran 10 reference cycles per offset and read C1's drift over the last 4. At tt it settled on 40.4 ps with 0.85 µV a cycle, but a 24-cycle run at that offset drifted 31 µV a cycle. vctrl dips by about 4 mV when the pump is enabled and recovers over about 8 cycles, and the short runs read that recovery as drift. Each search run is now 18 cycles long, the drift is read over the last 6, and the next offset is the zero of a line fitted through every point so far, because the secant on the last two points wandered at ff_cold on a drift noise of about 0.5 µV a cycle.

The operating point failed at tt and ff_cold with the kit's varactor overflowing its cosh in the first Newton steps, even with a node guess on the gates. The gates are now preset with `.ic` to the bias block's vbias_var, read from a 2 ns run before the search.

The first ripple fit solved for a line and eight harmonics together over one cycle. On 200 ps pulses of 1 mV it returned 369 µV for a fundamental of 50 µV, because the line absorbed part of the pulses. The drift is now taken from the first and last cycles' means (or a single cycle's ends) and removed before a plain discrete transform, which gives the pulse train's fundamental within 1%.

Near the static offset the fundamental of vtune is a small residue of a ripple that is about 1.3 mV peak to peak at tt, so it depends on how closely the offset is found. At tt, holding fdiv 1 ps either side of the offset gave 23 µV and 74 µV against 33 µV at it, which is -84 to -74 dBc with the measured Kvco. The search stops within 0.5 ps, and the final run's C1 drift (printed as `drift_uv_per_cycle`) shows how far from the offset it ended.
