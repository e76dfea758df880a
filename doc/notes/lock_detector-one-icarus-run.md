# Lock detector co-simulation: one Icarus instance and one transient a process

ngspice loads libvvp once a process, and a VVP simulation can run only once. A deck with two d_cosim instances of `lock_detector_cosim` printed "This VVP simulation has already run and can not be reused" and ngspice ended with a segmentation fault. A deck with one instance and a second `tran` in its `.control` block (with or without `reset`) printed the same message and hung until it was stopped after 60 s. Both were run with plain `ngspice -b` on the smoke-test sources of the cosim bench, no corner involved.

The fix is in how the logic is used: every co-simulated module of a deck must be compiled into one `.vvp` under a single top, and a bench that needs several transients (trim searches, alterparam loops) must start a new ngspice process for each. The cosim bench runs its two cases as two processes.
