# Loop bench: CPU budget

The loop bench has a budget of 30 CPU minutes a corner, of which the 100-cycle whole run may take 20. The whole run runs at its 5 ps largest step (50 steps a cycle of the 4 GHz tank) for about 885 ns, so its step count is fixed near 180,000 to 196,000 and its cost is the CPU of each step. In the profiled clean-clone CI run of 1a4d24a the bench took 48.0 CPU minutes at tt, 44.7 at ss_hot and 49.9 at ff_cold. At tt the whole run took 29.3, the 100 ns placement run 4.7, the seven 12 ns trials about 4.8 and the model's block runs in the second thread about 10.

## What changed

| Part | Before | Now |
|---|---|---|
| Model's oscillator points | every point run as before, up to three settling runs a point (34 runs at tt, 40 at ss_hot, 27 at ff_cold) | `model.blocks.Oscillator` carries the gates' presets from run to run, as in the plant bench (19, 23 and 18 runs) |
| Model's PFD and pump-start runs | 2 ps step | the plant's 10 ps step, which comes with the same runner |
| Placement | a 100 ns run with the pump off placed the reference | a 55.5 ns preset run corrects the preset and predicts the divider's edges, and the whole run places its own reference at one stop (see the note on the lock-voltage preset) |
| Whole run | stop 0.5 ns after the last cycle | unchanged, and the same step count (184,536 against 184,467 at tt) |

The model's response did not move with its new runner. In a tt run of the bench during this change, with the model started 0.1 mV from its lock voltage as in the CI run, every tenth cycle of the model's phase error agreed with the CI run's within 0.5 ps (87.5 against 88.0 ps at cycle 10, -10.5 against -10.5 ps at cycle 90).

## Measured

From `signoff sim signoff/alktankclock.toml loop --corner tt,ss_hot,ff_cold -j 3` on the working tree, schematic. The machine ran other work beside it, at a load of 7 to 11 on its eight cores. `cpu_min` is the CPU of every ngspice run of the bench, `whole_cpu_min` the whole run's transient time from its `rusage` line.

| Corner | cpu_min | whole_cpu_min | Steps | Whole run's CPU a step (ms) | Rest (min) |
|---|---|---|---|---|---|
| tt | 26.49 | 19.88 | 184,536 | 6.5 | 6.6 |
| ss_hot | 25.17 | 18.15 | 180,352 | 6.0 | 7.0 |
| ff_cold | 29.58 | 21.93 | 195,922 | 6.7 | 7.7 |

Note that this machine took 6.0 to 6.7 ms a step where the profiled CI run took 8.4 to 9.7 ms, so these figures are not CI's. Scaled by the whole run's CPU a step, the bench would take about 40, 35 and 41 CPU minutes at tt, ss_hot and ff_cold in that CI run, with the whole run unchanged near 25 to 30. The parts around the whole run took 6.6 to 7.7 CPU minutes on this machine, against about 19.5 at tt in the CI run (about 13 at this machine's speed), but the whole run itself is not cut, so the budget is not shown to be met in CI.

## Tried and not kept

- The default reltol: every corner stopped about 21 cycles after the pump's start, and the steps were not cheaper (see the note on reltol).
- KLU on the preset and whole runs: over the first 40 ns at tt it took 14% off the transient (44.8 against 51.9 s, load time 32.6 against 35.7 s, factor time 5.7 against 7.3 s). The whole run's operating point then failed at tt once the preset had been corrected, with the varactor's model out of range for cosh and the transient operating point stopping on a time step too small, so the sparse solver stays.

Device evaluation takes about 70% of each step (35.7 of 51.9 s in the 40 ns run above, at 3.9 Newton iterations a point), so a cheaper whole run needs fewer iterations a step or fewer evaluated devices, not a faster solver.
