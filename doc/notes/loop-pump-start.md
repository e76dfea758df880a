# Loop bench: where the pump starts

The whole loop at tt started 20 mV below its lock voltage. vtune dips as the oscillation starts and C1 pulls it back over about 30 ns, and the pump started at 20 ns, so vctrl was still rising (0.835 to 0.840 V over the last 5 ns before the first pulse, against 0.863 V settled) and the oscillator ran about 17 MHz slow through the first cycles. The bench now starts the pump after 80 ns, where vctrl sat 6 mV from its settled value.

The review's case of the first divider edge moving against the preset run's was handled at the same time. The bench reruns the loop's own deck up to the first reference cycle, moves the reference by the difference from the 1 ns step, and repeats (three runs at most). It prints the first cycle's error (`first_error_ps`) and fails when it is not within 10% of the step. At tt the first placement run gave 993 ps and the loop run 992.6 ps.

The separate first-cycle runs were later removed, because the whole run checks its own first cycle. When its first error lies more than 2% off the 1 ns step, the bench moves the reference by the difference and runs the whole deck once more (`whole_runs` in the output), and it still fails beyond 10%. In the runs of that change the first whole run gave 998.8 ps at tt, 999.7 ps at ss_hot and 998.2 ps at ff_cold, so none was run twice.
