# Oscillator frequency against 1 MHz ripple on vdd

The ripple bench (`benches/ripple.py`, tt only) finds the typical corner's lock point as the oscillator bench does, from the Gm search, the band nearest 4.0 GHz and a secant on vtune. It then runs the oscillator there for 1.15 µs with a 10 mV, 1 MHz sine on vdd and the real bias block, while vcore stays the bench supply. It fits each cycle's frequency from 0.12 µs on to a quadratic trend plus a sine and a cosine at 1 MHz, and prints the peak deviation per millivolt of ripple (`ripple_dev_khz_per_mv`). These runs used to sit in the vco bench.

On the current tree, `signoff sim signoff/alktankclock.toml ripple --corner tt` (extracted core, other blocks on their schematics) read 10.58 kHz/mV (105.8 kHz peak) at band 4 and vtune 0.8366 V, and the vco bench before the split read 10.70 kHz/mV at 0.8343 V. The bench took 14.4 CPU minutes and 8.3 minutes of wall time on two threads, of which the two 1.15 µs runs took about 12 CPU minutes.

The rest of this note was measured on an earlier core, where the result was 19.4 kHz/mV (194 kHz peak) at tt.

The first version of the fit started at 0.05 µs and read the oscillator's own settling, which lasts about 0.1 µs after the start, as part of the tone. The same run without ripple then gave 49 kHz. It also read a slow drift of 4 MHz over the run as a tone, which came from the gates' preset pulling vbias_var through the gate resistors before vbias_var was held with its own `.ic`. The bench now starts the fit at 0.12 µs, runs the same deck without ripple alongside, and subtracts that run's sine and cosine. With the later start, the fits with and without the reference agree within 1% (193.8 and 194.4 kHz).

In the run at tt, vbias_var moved by less than 0.02 mV at 1 MHz, while the gates' mean level moved by about ±0.23 mV, which at 875 MHz/V accounts for the deviation. The ripple therefore reaches the gates through their other connections (the coupling capacitors from the tank's common mode, and the precharge PMOS's well on vdd) and not through the reference. Which of these carries it was not traced.
