# PFD static offset with strong output drivers

In lock the pump's charge per reference cycle must be zero, so fdiv settles at the lag (the static offset) where the up and down charges balance. The spur bench finds that lag on the PFD, pump, filter and varactor at the loop's pump code. The figures below are from its offset search with vtune held near 0.85 V.

| PFD | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|
| second reset-overlap attempt, 2/4 µm output drivers | 15.0 | 7.8 | 24.0 |
| the same with 6/12 µm output drivers | 48.0 | not run | not run |
| short reset with 6/12 µm drivers on every output | 37.9 | not run | not run |
| short reset, vctrl-side drivers weakened (as built) | 17.3 | 16.7 | 17.4 |

The first sizing of the short reset drove all four outputs with 6/12 µm inverters, and the offset at tt went from 15 ps to 38 ps. Running the old PFD with only its drivers enlarged gave 48 ps, so the faster edges on the steering switches' gates, and not the shorter reset, moved the balance. With a 50 ps limit on the loop's phase error at every corner, 38 ps left little room.

Only upb and dn drive the switches on vctrl. Their drivers are now 3/3 µm (upb) and 3/6 µm (dn), and the dummy-side drivers (up, dnb) stay strong for full swing. upb's weak pull-up keeps the up switch on longer, which brings the offset to 17 ps at all three corners with full-swing pulses. The vtune ripple at the offset also fell, from 103 µV to 39 µV at tt (vtune 0.85 V).
