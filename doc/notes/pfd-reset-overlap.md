# PFD reset overlap

The target overlap of up and dn at zero phase error is about 150 ps, and the pfd bench holds it to 200 ps at every corner (row pfd_reset_overlap). The pump must still see both pulses at full swing, which the pfd bench prints as `pulse_height_pct`, the smallest swing of up, dn, upb and dnb at zero error as a share of the supply.

## Attempts

| Attempt | Change | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|---|
| 1 | four inverters of delay after the reset NAND | 490 | not run | not run |
| 2 | delay inverters removed, output NAND and clear NAND3 widened, wide detector on the buffered outputs | 270 | 340 | 226 |
| 3 | reset loop and output drivers resized, see below | 136 | 172 | 95 |

In the first cut, minimum-width PMOS pull-ups in the flip-flops and the heavy load on the Q nodes made every gate of the reset loop slow.

The second attempt still missed the row. A breakdown at tt showed where the 270 ps went. The clear's falling edge followed rq by 70 ps, rn2 then rose 119 ps later through its 1 µm clear PMOS, and rq fell 87 ps after that. The clear PMOS of rn2 and vn2 was therefore the slowest step.

The third attempt widened that PMOS to 4 µm, the clear PMOS of rqb and vqb to 4 µm, the Q NAND to 5 µm NMOS and 4 µm PMOS, and the reset NAND's NMOS stack to 7 µm, with its PMOS cut to 3 µm because the release of the clear has the rest of the cycle. The reset loop then became faster than the output stage. With the old 2/4 µm drivers, the up and upb pulses no longer reached the rails (upb stopped at 0.33 V at tt). The output stage was scaled up (first inverter 1.5/3 µm, pass gate 2 µm, up and dnb drivers 6 to 12 µm), and the drivers of the two vctrl-side switches (upb and dn) were then set for the static offset (see the static-offset note).

The third attempt meets the row. The pfd bench gives:

| Corner | Overlap (ps) | up width (ps) | dn width (ps) | Pulse height (%) | Supply current (µA) |
|---|---|---|---|---|---|
| tt | 135.9 | 143.8 | 128.1 | 100.0 | 130 |
| ss_hot | 172.3 | 178.4 | 166.2 | 99.8 | 126 |
| ff_cold | 95.4 | 100.5 | 90.4 | 99.5 | 135 |

Every wide-flag row still holds at the three corners. The supply current rose from 110 µA to 130 µA at tt, above the plan's 0.1 mA. In the spur bench the C1 drift rose steadily with fdiv's lag at every search point and every corner, so the loop sees no dead zone around its static offset.
