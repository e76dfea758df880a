# CI wall time

The clean-clone run of b741972 took about 2,680 s on 8 cores, but CI on 6eb07a6 did not finish within its 7,200 s: it was still in `signoff run signoff/alktankclock.toml` when it was stopped. On the machine of the next session, the amplitude bench took 17 to 18 CPU minutes a sample at 50 steps a cycle where the README had recorded 5.5 to 6.9, and 400 ns of its deck took 133 s of CPU. The model's 10-million-cycle ramps, which run no ngspice, took 9.7 to 11.9 s against 7 to 9 s, so the simulations, not the whole machine, had slowed by a factor of about 2.5, and eight ngspice runs side by side slowed each other further. The amplitude bench alone held 18 runs of that length.

The changes that followed cut the work rather than the checks:
- The amplitude bench runs at 30 steps a cycle, which the architecture allows where a run at 50 shows the amplitude within 1%: without mismatch at tt on the drawn core the two read 1.349 and 1.358% (see the amplitude bench's budget note).
- The row amplitude_tail_step takes the same five mismatch samples as the amplitude row, so the three runs without mismatch are gone.
- The loop bench measures the oscillator for its model comparison at the corner's temperature alone. The model joins its temperature rows by interpolation through each row, so the row at the corner's temperature, which is all the 1 ns step uses, is the same.
- The time-outs of the long benches were raised to fit the slower machine: loop 120 minutes, model 60, vco 40, amplitude 45 and detector_tank 25.

KLU was tried on the amplitude and loop decks and on the oscillator runs. It took 12 to 17% off, but one amplitude mismatch sample then stopped at core_enable on a time step too small after the varactor's model overflowed, and the same deck with the default solver ran through, so KLU was taken out again.

The clean-clone run of 22d61c4 with these changes still did not end within 120 minutes: its spec check took 6,494 s and its fault check 819 s (two extra amplitude runs shared the machine for 37 of those minutes). The fifteen amplitude samples took 15 to 26 CPU minutes each, about 330 in all, and the loop bench 25 to 33 CPU minutes a corner. Work that is still open: the amplitude bench's run length (the core-start wait and the amplitude loop each take 128 reference cycles at full time resolution), and the faults on the vco and model benches, which rerun those benches at all three corners.

What the run of 22d61c4 showed about the order: signoff starts its runs in the order of the rows that need them, and the locked rows put the vco bench first, then the fifteen amplitude samples, the spur and model benches, and the loop bench after them all. The loop's three runs, the longest, started only once about 24 earlier runs had been handed out, and ended the spec check.

The next changes:
- The loop bench's decks were given `xtrtol=7`, as the amplitude bench's have. Without it ngspice cuts trtol to 1 for the whole deck because of the co-simulated lock detector. The 100-cycle run at tt went from 279,790 steps and 35.5 CPU minutes to 181,090 steps and 19.3, and read 5.76 ps, locked, 17.00 mW and a model difference of 7.56% against 5.9 ps, locked, 17.0 mW and 7.66% (`signoff sim signoff/alktankclock.toml loop --corner tt`, working tree after faf5bec, with other runs beside it). At ss_hot, though, the same run stopped on a time step too small at 242.5 ns, on a reference edge (commit 9023cd9), so the loop's decks went back to trtol 1. That run is the reason ngspice lowers trtol where event-driven devices are present.
- The loop bench measures the blocks for the model's own step in a second thread, beside its trials and its 100-cycle run, rather than after them. They share only the corner, and the loop's runs start last and end CI's spec check, so their bench now ends about 6 minutes sooner on a second core.
- The amplitude bench ends at the logic's `finished`, has no bias wait and leaves out the two CML-to-CMOS buffers: 12.6 against 18.0 CPU minutes at tt without mismatch, the amplitude within 0.014% of the set value (see the amplitude bench's budget note).
- `make signoff` runs the drawn core's configuration on one core beside the whole IP's, rather than before it.

The clean-clone run of 428f455 (all of the above) showed where the rest of the time went. Its amplitude samples took 10.7 to 12.8 CPU minutes, the vco bench 8.1 to 20.1 and the model bench 10.4 to 21.8, and signoff handed out the three loop runs 30 to 38 minutes in. Those then ran for 47 (ss_hot) and 56 (tt) minutes of wall time, the 100-cycle run at tt alone for 40.5, and from about 60 minutes in they ran on an otherwise idle machine. The run was stopped 106 minutes in, before its ff_cold loop run had ended, since its spec check and faults would have ended near or past 120 minutes; its figures up to then agreed closely with the next run's: the amplitude samples within 0.004 percentage points, and the vco bench's figures within 0.03% (its two threads pass the gates' presets from run to run in the order in which the runs end).

Two more changes were tried:
- `make signoff` handed out the IP's runs twelve at a time (`signoff run -j 12`) on the eight cores, so that the loop's three runs would start after 13 others had ended rather than 17. In the clean-clone run of c6c911d they were handed out 36 to 37 minutes in and began their 100-cycle runs 62 to 70 minutes in, against 49 to 56 minutes in the run of 428f455 at eight at a time: with more runs beside them their trials ran slower. For its first 12 minutes that run shared the machine with the end of the earlier one, and for 18 minutes with a model run, but it showed no gain, so the default of eight was restored.
- The model bench measures the oscillator's three temperatures in threads of their own, which share nothing but the corner; the bias block's guess runs once a header under a lock, and its decks are named by header and temperature. The model bench at tt took 21.8 CPU minutes in one thread, and its fault (C1 at a tenth) reruns it at every corner after the spec check.

The landing run of 03c317c passed in 7,039 s, under the 7,200 s limit but with little to spare. The profiles of the two clean-clone runs show that the loop bench at ff_cold, not tt, ends the spec check: its trials walked the bands one at a time from 8 down to 0 (thirteen 12 ns trials in all), and its 100-cycle run began about 55 minutes in and had not ended 51 minutes later in the run of 428f455, which shared the machine with the next run for its last 13 minutes. Two changes to the loop bench shorten that path without changing what it runs:
- Trials that the search may need next run side by side, three at a time: Gm codes 0, 1 and 3, then 7 and 15, and then the band that the first frequency points to with its two neighbours. At ff_cold the trials went from thirteen one after another to six rounds, and at ss_hot from ten to seven; the states found were the same (gm code 1, band 1 and 0.8101 V at ff_cold; gm code 7 and band 6 at ss_hot, with 0.8370 V against 0.8296 V, since the gates' preset now moves once a choice rather than after every trial). These come from runs of `benches/loop.py --cycles 3` by hand at ff_cold and ss_hot on the working tree after 03c317c.
- The whole 100-cycle run starts beside the placement run that checks the first cycle, since it is the same deck with a later stop. In the runs above and in the clean-clone run of 428f455 the first placement run showed 998 to 1000 ps at every corner, so the 4 to 5 minutes of that run no longer add to the bench.


The clean-clone run of 03a04d3, with both changes and the redesigned amplitude amplifier, passed in 6,790 s: its spec check took 5,796 s and its faults 958 s. signoff handed out the loop runs 31.5 to 34 minutes in, as before. Under the full machine of that moment the side-by-side trials ran slower than one trial alone, so at tt the trials took 12 minutes against 8 in the run of 428f455 (two band rounds where the old walk took four trials) and the 100-cycle run began 17.5 minutes after the bench started against 16.4. At ff_cold, whose walk had taken eight band trials, the 100-cycle run began 16 minutes after the bench started against 20.7, and it took 45.2 minutes (316,090 steps). The gain therefore comes mostly from the whole run starting beside the first-cycle check; the side-by-side trials only pay where they replace a long walk.

The side-by-side trials were then taken out again, and the trials run one after another as before, each moving the gates' preset for the next. They made the bench harder to follow for no gain under CI's load, and the different sequence of gate presets had let the secant search stop 12.5 mV from the settled vctrl at ss_hot (see the loop bench's note on the lock-voltage preset). The whole run still starts beside the first-cycle check, the part of the change that did shorten the bench.

The landing run of 0cf857d passed in 6,948 s. The regulator and the flow then added two benches, and the regulator sits in the loop's deck, so the loop's runs could only get longer. The loop's runs come last in the rows' order, and signoff hands runs out in that order, so they waited behind about 27 others for the first half hour whatever the number handed out at once (the run of c6c911d above). `make signoff` therefore hands out every run at once (`signoff run -j 32`), and every command bench but the loop's runs under `nice -n 19`. The loop's three runs then start at once and keep a core each, with the niced runs on the cycles that they leave. A schedule of the earlier runs' CPU minutes put the spec check near 80 minutes this way, against about 95 handed out eight at a time. The niced benches wait for spare cycles, so their time-outs were raised (minutes = 90 to 180, and three hours for one ngspice run), which limits only how long a hung run can hold CI.

The landing CI of abdf4fc failed its spec check after 5,745 s. Only the tail of its log was available; a clean-clone run of the same tree showed the kernel killing the loop's run at tt for want of memory (see the loop bench's memory note). With each loop run keeping only its written vectors, the clean-clone run of 30fcceb passed in 5,681 s: the spec check took 4,604 s and the faults 1,046 s. The fifteen niced amplitude samples ended the spec check, at 72 to 83 minutes of wall time and 13.5 to 15.1 CPU minutes each; the loop's 100-cycle runs took 30.8 (tt), 26.1 (ss_hot) and 37.7 (ff_cold) minutes beside them.

## Short benches for the locked rows

The landed tree's clean-clone CI took 7,131 s and 853 CPU-minutes, and a profile on a slower machine put it past 7,200 s. The cuts that followed spread the rows over short benches and cut the loop's runs, with no row eased:
- The model's rows read three benches. `model` finds the lock point from a few oscillator runs and prints bandwidth and phase margin in 1.3 to 1.7 CPU-minutes a corner; `plant` builds the tables at three temperatures, runs the ramps and the cold start (8.2 to 9.0); `noise` runs the budget at tt (14.0). The fault c1_tenth now reruns only the short model bench (see the model bench's cost note).
- The vco bench keeps the band rows alone (5.1 to 6.1 a corner), and the Gm codes, tuning, Kvco, C3 and the gates' noise moved to an oscillator bench that predicts the band nearest 4.0 GHz from a few runs (3.7 to 4.1). The supply-ripple runs, which no row reads, moved to a tt bench that runs by hand (`make ripple`, 14.4 CPU-minutes). See the oscillator benches' cost note.
- The loop's decks run at xtrtol 5 with no spare run and no separate placement runs, and two trials predict the band (see the loop bench's xtrtol note). Its bench still took 44.7 to 49.9 CPU-minutes a corner under CI's load, against 68, 58 and 131 on the slower machine before.
- The detector bench presets its peak, trough and shift nodes from short runs of its own and runs 30 ns instead of 300 ns (3.5 to 3.6 CPU-minutes a corner against about 10 before). The same preset on the tank moved its figure, so detector_tank is unchanged.
- Every bench but the amplitude samples and the detector on the tank runs at normal priority, so that the short benches end early; each time-out is a hang guard. In the earlier profile the niced flow bench had reached its 60-minute time-out behind the loop and the amplitude samples.

The clean-clone run of 1a4d24a (`../shared/tools/ci-profile` over `.ci/run`, empty HOME) passed in 5,478 s with 659.5 CPU-minutes: the spec check 5,215 s and the four faults 217 s. The three loop runs ended about 65 minutes in, and the fifteen niced amplitude samples, 18 to 19 CPU-minutes each, ended the spec check at about 87 minutes. The README's CI time section has the table by bench and corner. What is left is mostly the amplitude samples (279 CPU-minutes, the calibration's fixed waits) and the loop (143).

## The calibration's waits and the short benches

The next cuts went after the amplitude samples, the loop's preset and the short benches:
- The core start's wait fell from 128 to 42 reference cycles and the hand-over's from 128 to 100, each sized from the measured settling at the slowest corner (`doc/notes/amplitude-waits.md`). A switch ties core_bias to fixed_bias while the amplitude amplifier is disabled, so the core no longer waits for the follower's slew. Each sample simulates about 1.8 µs instead of 2.6 µs.
- The loop's 100 ns placement run became a 55.5 ns preset run, and the whole run places its own reference at a stop before the step. The model's block runs carry the gates' preset from run to run, as the plant bench's do (`doc/notes/loop-cpu-budget.md`).
- The PFD's five wide-flag cases run as decks of their own at up to 20 ps a step, pump_off runs on trap at up to 100 ps, the pump sweeps in 50 mV steps, and the spur bench carries the gates' preset and predicts the band (`doc/notes/short-benches-cost.md`).
- The detector on the tank presets its hold nodes and the varactor gates from two short runs with the amplitude amplifier disabled, and its measured runs last 150 ns instead of 300 ns (`doc/notes/peak_detector-settling-preset.md`).

The clean-clone run of 97748d8 ended in 3,971 s with 466.7 CPU-minutes: the spec check 3,739 s and the four faults 201 s. The amplitude samples took 11.3 to 13.7 CPU-minutes each (18 to 19 before), the loop 32.8 to 38.8 a corner (44.7 to 49.9), detector_tank 14.3 to 15.4 a corner (21 to 27), and the PFD's group 5.8 to 6.9 (13.7 to 16.0). That run gave SIGNOFF FAIL on one row, amplitude_core_start, whose pending line was not under the key that signoff reads; every other row and fault passed.

The vtune step on the oscillating tank (`doc/notes/model-gate-share.md`) adds two 40 ns oscillator runs to the model, plant, noise and loop benches at each corner. The clean-clone run of c2e84fc, with the step and the pump's lower current, ended in 3,890 s with 458.1 CPU-minutes: the spec check 3,668 s and the four faults 177 s. The model bench took 2.2 to 2.4 CPU-minutes a corner (1.4 to 1.7 in the run of 97748d8), the plant 8.2 to 9.7 (7.9 to 8.7) and the loop 36.9 to 40.6 (32.8 to 38.8), where the 100-cycle runs alone, which the step does not touch, took 24.9 to 27.7 against 21.4 to 26.7 with the same step counts within 0.1%. The amplitude samples took 10.8 to 12.6 each. No cut pays for the step yet, and the benches over budget stand in `signoff/pending`. The clean-clone run of 07e613d, beside a copy of the locked limits so that signoff compared them, ended in 4,217 s with 492.6 CPU-minutes (the spec check 3,946 s, the faults 238 s). Its figures and the loop's step counts were those of c2e84fc, but its amplitude samples took 13.7 to 16.1 CPU-minutes on the same decks, so the machine's speed moved by about a quarter between the two runs.
