# Slow noise is not one over f

The first budget split each .noise density into a white level and a 1/f term fitted at 10 kHz and 100 MHz. With the bias block feeding the tail's replica, the current noise into ct falls only by a factor of 200 from 1 kHz to 1 MHz, stays near 3e-18 A²/Hz to 6 MHz and rolls off above 20 MHz, so the fit read it 3.4 times low at 1 MHz and gave a random jitter of 0.55 ps.

The budget now takes the density at 1 GHz as white and uses the measured excess over it at each offset, interpolated from the .noise sweep, for the slow part. With the netlists unchanged, the random jitter became 1.02 ps. The charge pump's noise is split the same way.
