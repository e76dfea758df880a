# Loop bench: the machine ran out of memory

The landing CI of abdf4fc failed its spec check after 5,745 s, with the faults and the drawn core's configuration passed. The clean-clone run of the same tree that followed showed a cause 36 minutes in, the likely cause of the landing failure too, whose log was seen only in its last lines: the kernel's out-of-memory killer stopped the 100-cycle run at tt (`loop.sp failed (exit -9)`, and "Out of memory: Killed process ... ngspice ... anon-rss:4367608kB" in the kernel log).

ngspice keeps every node of a transient in memory unless the deck names what to save. The loop's deck has about 1,750 vectors, so a 100-cycle run of some 300,000 steps grows past 4 GB by its end. The spare run at ff_cold (see the note on the loop's time step at ff_cold) made four such runs side by side, beside the flow's router and the niced block benches, on a machine of 24 GB with no swap. Without the spare run the three runs had fitted.

Fix: `ngspice.run` takes `save_only`, which writes a `save` line with the vectors that the run writes out, and the loop's deck uses it for every run, since it reads nothing else. The loop's simulation is the same; only what ngspice stores changes.
