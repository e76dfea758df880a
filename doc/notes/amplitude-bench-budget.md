# Amplitude bench: run length and size

The amplitude bench is budgeted at about 300,000 time steps on 120 transistors and 6 CPU-minutes a sample. The bench as built runs 365,000 to 380,000 steps on 252 transistors in 3.1 to 4.5 CPU-minutes a sample (one thread on a shared machine), about 93 million transistor-steps.

The step count follows from the run's length at 5 ps, 50 steps a 4 GHz cycle. The run ends two reference cycles after the latest end of the pass test that the logic allows, when the Gm search tries every cell, which the bench reads from the logic's own timeline bench before each run (1796 ns). The reference good wait, the shortened bias wait (one register unit, 16 reference cycles) and the reset take the first 188 ns, and the 5 ps limit holds there too. A run that ends on an earlier search leaves up to 336 ns of unused oscillation.

The first co-simulated run took 463,000 steps. ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present, and 45% of the steps then fell under the 5 ps limit while the tank swung. With trtol held at 7 (`set xtrtol=7`) the run took 370,000 steps and the settled peak moved by 0.1 mV of 856 mV.

The transistor count is over the budget of 120 because the bias block alone now holds 62 transistors and the oscillator's real loads are kept: the CML divider with both CML-to-CMOS buffers (55 transistors). The divide-by-16 is left out and its clock pin is stood in for by 14 fF on the feedback buffer's output, an estimate of its first stage's four 2/0.15 um clock gates. The phase detector and the charge pump are left out, since the pump is disabled and the loop filter is clamped throughout.

Runs at 30 steps a cycle (`--steps-per-cycle 30`) were made at each corner on the nominal circuit and compared with runs at 50 on the same netlist. The settled peak was 807.67 against 807.79 mV at tt, 799.38 against 799.31 mV at ss_hot and 810.28 against 810.05 mV at ff_cold, within 0.03%, and the Gm codes, the hand-over steps and the pass tests agreed. The runs took 229,000 to 278,000 steps, but the CPU time fell only from about 4.2 to between 2.5 and 4.1 minutes on the shared machine. The bench stays at 50 steps, since the mismatch samples were not compared.

With the drawn core and the core-start wait the run is 2,836 ns. The bench now runs at 30 steps a cycle. On the extracted core at tt without mismatch it read an amplitude error of 1.349% at 30 steps against 1.358% at 50 (810.79 against 810.86 mV settled peak, the same Gm code and pass test), in 21.5 against 27.3 CPU minutes on the shared machine (commit 22d61c4's bench, `--steps-per-cycle 50` for the second run). The mismatch samples were not run at 50 steps.

The fifteen samples still held CI past its 120 minutes on this machine (18.2 to 19.9 CPU minutes a sample at tt, five at a time, 373,000 to 386,000 steps on 257 transistors, the working tree after faf5bec). Three changes cut the run without touching what it measures:
- The run ends where the logic raises `finished`, through an ngspice `stop when` on that pin, rather than at the latest end that the logic allows. The bench's reader accepts that one interruption and no other (`pll/ngspice.py`, with tests).
- The wrapper's bias wait is zero. The transient starts from the operating point with the logic in reset, so the filtered references have settled before reference good; the core now starts at 60 ns rather than 188 ns.
- The two CML-to-CMOS buffers are left out like the phase detector, the pump and the divide-by-16, and their input pairs' gates stand in for them on the divide-by-2's outputs, 4.9 fF a pin (an AC run of cml_to_cmos at tt, 1.6 V common mode, 1 to 3 GHz). They held 40 transistors switching rail to rail at 2 GHz.

At tt without mismatch, with the first two changes, the bench read 1.363% with the buffers and 1.377% without them (810.90 against 811.02 mV settled peak, Gm code 7 and the pass test in both, hand-over step 4.46 against 5.27 uA), in 359,900 steps and 17.96 CPU minutes against 330,050 steps and 12.56 CPU minutes, 217 transistors (`signoff sim signoff/alktankclock.toml amplitude --corner tt --samples 0`, both runs side by side on the working tree after faf5bec).
