# Spur bench: the ripple follows the static offset closely

The spur bench finds the static offset, the lag of fdiv behind the reference at which C1 no longer drifts, and then reads vtune's ripple at the reference frequency in a run of 24 cycles at that offset. The offset is the zero of a least-squares line through the drift of C1 over the last 6 cycles of 18-cycle runs, and the search stops once the next zero lies within 0.5 ps of the last run's offset.

At ss_hot the ripple moves by 10 to 45 µV for each picosecond of offset, against a ripple of about 50 µV, so a tenth of a picosecond can move reference_spur by half a decibel. The drift is not a straight line in the offset (at ss_hot its slope is 3.8 µV a cycle per picosecond from 0 to 10 ps, 5.3 from 10 to 11.7 ps and 3.8 from 11.7 to 20 ps), so the zero of the line through every point of the search depends on where the points lie. The same bench at ss_hot read the following, each run of `signoff sim signoff/alktankclock.toml spur --corner ss_hot` on the extracted core with the other blocks on their schematic:

| Search | Offsets run (ps) | Static offset (ps) | C1 drift in the ripple run (µV a cycle) | Ripple (µV) | reference_spur (dBc) |
|---|---|---|---|---|---|
| from 0 ps in steps of 5 ps (the bench of 1a4d24a) | 0, 5, 11.356 | 11.567 | 3.36 | 57.15 | -76.23 |
| from 0 ps in steps of 10 ps | 0, 10, 11.840 | 11.423 | 2.31 | 52.56 | -76.81 |
| from 10 ps, then 20 ps (this bench) | 10, 20, 11.747 | 11.507 | 3.18 | 56.34 | -76.20 |
| zero of the 24-cycle runs' own drift | 0, 10, 11.840, 11.021 | 11.021 | 0.09 | 48.14 | -77.57 |

The last row shows the other hazard. A 24-cycle run reads a drift about 4 µV a cycle higher than an 18-cycle run at the same offset at ss_hot (1.3 µV at tt), so the offset at which the 18-cycle runs stop drifting is not quite where the ripple run stops drifting. At tt and ff_cold the ripple moved by 1% or less over the same searches (127.8 to 129.1 µV at tt, 203.3 to 206.3 µV at ff_cold).

The bench now starts its search at 10 and 20 ps, which bracket the static offset at every corner (about 11.4, 18.2 and 16.0 ps at ss_hot, tt and ff_cold), so the third run lands near the zero and the search ends after three runs. reference_spur keeps more than 20 dB to its limit of -40 dBc at every corner, so none of this threatens the row. If you need the spur to a few tenths of a decibel at ss_hot, settle the offset on the ripple run's own drift and to about 0.1 ps, which costs one or two more runs of 24 cycles.
