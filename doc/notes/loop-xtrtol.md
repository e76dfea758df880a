# Loop bench: trtol with the co-simulated lock detector

ngspice lowers trtol from 7 to 1 for the whole deck when XSPICE devices are present, and the loop's deck holds the lock detector's d_cosim and its bridges. At trtol 1 the 100-cycle run at tt took about 276,000 steps. With `set xtrtol=7` it took about 181,000, but the run at ss_hot then stopped on a time step too small at the first point of a rising reference ramp, where the step was halved down to 6.25e-24 s on the internal charge node of the kit's varactor (`xpll.xvco.xvaractor.xvar_p.cg_int1`). Cut to 300 ns, that deck stopped at the same instant every time, and 1 ps later when the reference was moved by 1 ps. Bridge thresholds of vdd/2 ± 0.1 V, the wide flag's clear held off the PFD, minbreak 1e-14 and itl4 100 did not clear it. The deck ran through without the lock detector's XSPICE devices at trtol 7, with them at xtrtol 3 or 5, and with gear.

The cause at the breakpoint was not found in this change. The loop's decks therefore take `set xtrtol=5`, the largest value that has run every corner's whole run at two reference placements 1 ps apart, and keep trap. xtrtol 6 was not tried.

Note that the 5 ps maximum step alone gives about 176,000 points over the 880 ns run, so at xtrtol 5 the whole run is within 5% of that floor, and xtrtol 7 would save little more (181,073 against 184,450 steps at tt in the earlier runs).

## Runs at two placements

The first placement is the bench's own whole run (`signoff sim signoff/alktankclock.toml loop --corner tt,ss_hot,ff_cold -j 3`, schematic, working tree after 67edd8d with this change). The second is the same deck run by hand with ngspice, with the reference, the extra reference pulse, the pump's enable, the detector's reset and the stop all 1 ps later, and its figures read as the bench reads them (the model's response from the first run). Both ended at every corner.

| Corner | Placement | Steps | Lock (ps) | model_agreement (%) | Power (mW) | Whole run CPU (min) |
|---|---|---|---|---|---|---|
| tt | bench | 184,470 | 5.174 | 6.98 | 17.289 | 24.7 |
| tt | +1 ps | 184,487 | 5.178 | 6.99 | 17.289 | 27.7 |
| ss_hot | bench | 180,150 | 19.081 | 8.04 | 16.476 | 22.2 |
| ss_hot | +1 ps | 180,137 | 19.092 | 8.05 | 16.476 | 27.1 |
| ff_cold | bench | 195,873 | 9.979 | 8.80 | 18.369 | 29.5 |
| ff_cold | +1 ps | 195,858 | 9.980 | 8.81 | 18.369 | 31.4 |

The CPU figures are the transients' own (`rusage trantime`), taken while the machine ran five to ten simulations on its eight cores, so they read high: the earlier runs at xtrtol 5 on a less loaded machine took about 1.1 s of CPU per ns, about 16 minutes for the whole run. The hand runs shared the machine with more work than the bench's runs did.

## Against trtol 1

The bench's tt and ss_hot decks were run again by hand without `xtrtol`, so at trtol 1, and read as above. ff_cold was not run at trtol 1 in this change.

| Corner | trtol | Steps | Lock (ps) | model_agreement (%) | Power (mW) | First error (ps) | Settled vctrl (V) |
|---|---|---|---|---|---|---|---|
| ss_hot | 5 | 180,150 | 19.081 | 8.04 | 16.476 | 999.7 | 0.8269 |
| ss_hot | 1 | 246,270 | 19.675 | 7.69 | 16.475 | 964.5 | 0.8245 |
| tt | 5 | 184,470 | 5.174 | 6.98 | 17.289 | 998.8 | 0.8173 |
| tt | 1 | 276,452 | 4.738 | 6.58 | 17.288 | 952.8 | 0.8147 |

The rows stay within their noise (lock within 1 ps, model_agreement within 0.5 points, power within 0.1 mW). The transients at trtol 1 took 38.4 (ss_hot) and 43.3 (tt) CPU minutes against 22.2 and 24.7.

Note that trtol moves the simulated oscillator's frequency by about 2 MHz: the first divider edge after 80 ns of free running came 35 ps (ss_hot) and 46 ps (tt) later at trtol 1, and the loop settled 2.4 and 2.6 mV lower. The bench's trials run at the same xtrtol as its whole run, so its lock voltage and placement follow, but a deck at trtol 1 built on presets found at xtrtol 5 would fail the 2% placement check and be run twice.
