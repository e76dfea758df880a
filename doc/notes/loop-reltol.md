# Loop bench: reltol of the whole run

The loop's decks run at reltol 1e-4, ten times tighter than ngspice's default. The whole run is held at its 5 ps largest step, so its cost is the CPU of each accepted step, and a looser reltol was expected to cut the Newton iterations of each step. It was tried on the whole runs of the clean-clone CI run of 1a4d24a, each deck run by hand as written with only `reltol=1e-4` removed (schematic, xtrtol 5, trap).

## The runs stop about 21 cycles after the pump's start

At the default reltol every corner stopped on a time step too small, at the first point of a falling reference ramp:

| Corner | reltol | Stop (ns) | Trouble node | Newton iterations a time point |
|---|---|---|---|---|
| tt | 1e-3 | 245.110 | source of the peak detector's amplifier load (`xpll.xdet.xal2`) | 6.9 |
| ss_hot | 1e-3 | 246.323 | the same | 6.7 |
| ff_cold | 1e-3 | 246.054 | the same | 7.2 |
| tt | 5e-4 | 245.110 | varactor's charge node (`xpll.xvco.xvaractor.xvar_p.cg_int1`) | 7.1 |
| tt | 1e-4 | runs through | | 4.0 |

The last row is the same tt deck at its own reltol, cut at 245.11 ns: 205,859 iterations for 51,201 accepted and 3,035 rejected points. At 1e-3 the tt run took 342,438 iterations for 49,580 points up to its stop.

A cut run of the tt deck to 260 ns that saved the peak detector's nodes showed them steady to five digits over the last 5 ns before the stop (oa 0.6115 V, d1 0.6093 V), so the detector's own slow loop does not move at that instant. The divider's falling edge came 109 ps ahead of the reference's falling edge there, and 94 to 125 ps ahead in the seven cycles before, so a coincidence of the two edges does not single out this cycle either. The cause was not found.

## Cost

The looser reltol does not make a step cheaper in this deck. Over the first 40 ns (the pump off) the tt deck took 3.4 iterations a point at 1e-3 against 3.9 at 1e-4, with no rejected points against 446, and 62.9 against 60.9 s of user CPU. Both runs shared a loaded machine, so the CPU figures are equal within their noise. Once the loop runs, the iterations at 1e-3 rise to about 7 a point, against 4.0 at 1e-4.

The loop's decks therefore keep reltol 1e-4. The figures are unchanged by this, and there is no figure to compare at the default reltol, since no run ended.
