# Loop bench: lock-voltage preset at ss_hot

In the clean-clone run of 03a04d3 the loop bench at ss_hot preset C1, vctrl and vtune to 0.8370 V, and vctrl settled at 0.8246 V over cycles 90 to 99, 12.5 mV away, where the plan asks for a preset within 10 mV of the lock voltage. The run still locked (20.7 ps, lock detector asserted), but the preset's error left a slow drift in the transistors' phase error that the model does not have, and model_agreement read 15.2% against 8.6% in the run of 428f455, whose preset lay 4.9 mV from the same settled 0.8247 V.

The cause is the secant search's stopping rule. It stops when the next estimate lies within 2 mV of the last measured vtune, and it takes its slope from the last two trials. Between those trials the varactor gates' preset moves against each trial's gate shift, so the two points lie on slightly different curves, and each 12 ns trial reads its frequency to a few MHz. At ss_hot the last two trials, 0.8348 V at 3.9982 GHz and 0.8370 V at 4.0041 GHz, gave a slope of 2.7 GHz/V where the oscillator's gain is about 0.7 GHz/V, so a trial 4.1 MHz above 4.0 GHz passed as within 2 mV. The run of 428f455 stopped 1.6 MHz low after a different sequence of trials, because its gates' preset then moved after every trial rather than after each choice.

The side-by-side trials were taken out after that run, and the trials again run one after another, each moving the gates' preset for the next. With them the presets came back to those of 428f455: 0.8294 V at ss_hot (against 0.8296 V then), 0.8131 V at tt and 0.8103 V at ff_cold, from runs of `benches/loop.py --cycles 12` by hand on the final tree with the corner netlists of 03a04d3's run. The settled vctrl at ss_hot read 0.8246 and 0.8247 V in the two clean-clone runs, so the preset is expected near 4.8 mV from it again; no 100-cycle run was made on the final tree.

The stopping rule is still weak, and a different sequence of trials can fool it again. The fix for the next change to the bench is to stop on the frequency as well: the last trial within about 1.5 MHz of 4.0 GHz (2 mV at the measured gain), with the slope taken from trials at one gates' preset.
