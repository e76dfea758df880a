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

The model's step starts as far from its own lock voltage as vctrl lay from where it settled at the pump's enable (`start_offset_mv`), so that both carry the same start error. Before the correction below it started from the preset's offset, which at tt was -0.1 mV while vctrl lay 3.6 mV below the settled value when the pump was enabled.

## Correction from the recovered frequency

The search stops within about 2 mV, but its lock voltage carries a systematic error, because the 12 ns trials see the gates and the regulated vcore before they settle. In the clean-clone run of 1a4d24a the trials' lock voltage lay 8.7 mV above where the loop settled at ss_hot, 6.5 mV below at ff_cold and 0.1 mV below at tt. At ss_hot the rows moved by about 0.65 ps and 0.3 points of model_agreement a millivolt of start error, so a run with its preset 10 mV lower read 12.607 ps and 4.95% against 19.081 ps and 8.04%.

The bench now corrects the preset before the whole run. A preset run of 55.5 ns, the pump off, gives four divider edges from 23 ns on. The steps between their three periods fall geometrically as vtune recovers from its dip, each about half the one before at every corner, so the frequency that they approach is the last period's plus the sum of the remaining steps. The preset moves by the difference from 4.0 GHz over the oscillator's gain, taken from the last two lock-voltage trials (776 MHz/V at ss_hot, 1050 at tt, 960 at ff_cold in the runs below).

The whole run then starts from the corrected preset with the reference running from the start, and stops once, about 12 ns before its first reference edge. There two divider edges give the frequency, less what the preset run's fit leaves to recover, and a pull of C1 and vctrl removes what is left (0.3 mV or less in the runs below). The same stop places the reference, so the 55.5 ns preset run takes the place of the 100 ns placement run (see the note on the loop's CPU budget).

Note that the correction is made on the preset and not by a larger pull inside the whole run. A pull on vtune moves the varactor's gates by about a seventh of the step through their 7.7 pF coupling capacitors, and they take microseconds to return through their 0.5 MOhm resistors. With the whole correction made by pulls inside the run, two ss_hot runs 10 mV apart had vctrl 1.4 and 2.4 mV above where each settled when the pump was enabled, and read 13.402 and 14.539 ps (by hand on the netlist of 1a4d24a, presets gm 7, band 6, 0.8338 and 0.8238 V).

Note also that the reference must run from the start. With the reference held off until one cycle before the step, the PFD sat in its down state for 80 ns with the pump disabled, the transistors' error at cycle 10 read -29 ps at tt against +80 ps with the reference running, and model_agreement read 21.14%.

## Searches 10 mV apart at ss_hot

Both runs are of the tree with this change (`signoff sim signoff/alktankclock.toml loop --corner tt,ss_hot,ff_cold -j 3`, and the same bench at ss_hot by hand with `--preset-offset-mv -10` on the same netlist), schematic. Their trials and model parameters are the same.

| Search's result (V) | Corrected preset (V) | vctrl at enable from settled (mV) | Lock (ps) | model_agreement (%) | Power (mW) |
|---|---|---|---|---|---|
| 0.8363 | 0.8292 | +0.8 | 14.581 | 5.78 | 16.640 |
| 0.8263 | 0.8297 | +0.7 | 14.615 | 5.71 | 16.640 |

The review's test is met: the two runs read lock within 0.04 ps and model_agreement within 0.07 points. The other corners of the same run were at +0.7 mV (tt) and -2.3 mV (ff_cold) from their settled vctrl when the pump was enabled.

| Corner | Lock before (ps) | Lock now (ps) | model_agreement before (%) | now (%) |
|---|---|---|---|---|
| tt | 5.174 | 4.246 | 6.98 | 6.38 |
| ss_hot | 18.978 | 14.581 | 7.40 | 5.78 |
| ff_cold | 9.974 | 9.331 | 8.80 | 8.50 |

The figures before are from the clean-clone CI run of 1a4d24a. The change at ss_hot is the removed start error, which was +6.3 mV there when the pump was enabled.
