# Loop bench: lock-voltage preset at ss_hot

In the clean-clone run of 03a04d3 the loop bench at ss_hot preset C1, vctrl and vtune to 0.8370 V, and vctrl settled at 0.8246 V over cycles 90 to 99, 12.5 mV away, where the plan asks for a preset within 10 mV of the lock voltage. The run still locked (20.7 ps, lock detector asserted), but the preset's error left a slow drift in the transistors' phase error that the model does not have, and model_agreement read 15.2% against 8.6% in the run of 428f455, whose preset lay 4.9 mV from the same settled 0.8247 V.

The cause is the secant search's stopping rule. It stops when the next estimate lies within 2 mV of the last measured vtune, and it takes its slope from the last two trials. Between those trials the varactor gates' preset moves against each trial's gate shift, so the two points lie on slightly different curves, and each 12 ns trial reads its frequency to a few MHz. At ss_hot the last two trials, 0.8348 V at 3.9982 GHz and 0.8370 V at 4.0041 GHz, gave a slope of 2.7 GHz/V where the oscillator's gain is about 0.7 GHz/V, so a trial 4.1 MHz above 4.0 GHz passed as within 2 mV. The run of 428f455 stopped 1.6 MHz low after a different sequence of trials, because its gates' preset then moved after every trial rather than after each choice.

The side-by-side trials were taken out after that run, and the trials again run one after another, each moving the gates' preset for the next. With them the presets came back to those of 428f455: 0.8294 V at ss_hot (against 0.8296 V then), 0.8131 V at tt and 0.8103 V at ff_cold, from runs of `benches/loop.py --cycles 12` by hand on the final tree with the corner netlists of 03a04d3's run. The settled vctrl at ss_hot read 0.8246 and 0.8247 V in the two clean-clone runs, so the preset is expected near 4.8 mV from it again; no 100-cycle run was made on the final tree.

## Frequency stop and the model's start

The search now stops on the frequency: the lock voltage is the measured vtune of the first trial within 1.5 MHz of 4.0 GHz (about 2 mV at the oscillator's gain). The gates' preset moves with the Gm and band trials and is held through the lock voltage's trials, so their points lie on one tuning curve and the slope between them is the oscillator's own. The band comes from two trials at vmid, code 8 and code 4 or 12, and a line through 1/f² against the code, with at most two more trials where the line points to a band not yet run. In the runs of this change (`signoff sim signoff/alktankclock.toml loop --corner tt,ss_hot,ff_cold -j 3`, schematic) that gave the following.

| Corner | Trials (Gm, band, lock voltage) | Band | Last trial | Preset (V) | Settled vctrl (V) |
|---|---|---|---|---|---|
| tt | 3, 1, 3 | 4 | 4.0002 GHz | 0.8172 | 0.8173 |
| ss_hot | 4, 2, 2 | 6 | 4.0010 GHz | 0.8356 | 0.8269 |
| ff_cold | 2, 3, 2 | 1 | 4.0000 GHz | 0.8119 | 0.8183 |

The states are those of the earlier walk (band 6 at ss_hot, band 1 at ff_cold), where ff_cold's walk had taken eight band trials. A second ss_hot run gave the same trials to the last digit, so the search is repeatable on one machine.

The model's step now starts as far from its own lock voltage as the transistors' preset lay from their settled vctrl, rather than at its lock voltage, so that both carry the same start error.

## Presets 10 mV apart at ss_hot

The bench takes `--preset-offset-mv`, which moves the whole run's preset (and the preset run that places the reference) from the lock voltage found. Two runs at ss_hot, the bench's own and one by hand with `--preset-offset-mv -10` in the corner's environment, both on the same trials and the same model parameters:

| Preset (V) | From settled vctrl (mV) | Lock (ps) | model_agreement (%) | Power (mW) |
|---|---|---|---|---|
| 0.8356 | +8.7 | 19.081 | 8.04 | 16.476 |
| 0.8256 | -2.5 | 12.607 | 4.95 | 16.476 |

The review's test is not met. The rows over cycles 90 to 99 still read the slow tail of the start error at ss_hot (the transistors' error falls from -16.1 to -12.6 ps over cycles 80 to 90 with the closer preset), at about 0.65 ps and 0.3 points of model_agreement a millivolt. Started at its own lock voltage, the model read 11.24 and 6.38% against the same two runs, so the model's start narrows that spread from 4.9 to 3.1 points but does not remove it.

The frequency stop bounds the search's scatter to about 2 mV, so two machines should now read ss_hot's lock within about 1.3 ps of each other. It does not remove the larger part of the start error, which is systematic: at ss_hot the trials' lock voltage lies 8.7 mV above where the loop settles, at ff_cold 6.5 mV below, and at tt within 0.1 mV. The 12 ns trials see the gates and the regulated vcore before they settle, which is the likeliest cause and was not tested. A fix is to correct the preset from the frequency that the 100 ns preset run shows after vtune has recovered, or to find and remove that bias in the trials.
