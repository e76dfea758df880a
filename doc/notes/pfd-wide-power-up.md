# Wide flag state after power-up

The sticky wide flag is a NAND latch with no reset of its own, so its state after power-up is arbitrary. In the first run of the pfd bench, the two cases without a clear pulse started with the flag set and held it for the whole run, which read as a wide pulse at 0.2 ns and at zero phase error.

The latch is left as it is because the logic clears it once every reference cycle. The logic must issue wide_clear at least once after reset before it reads the flag.

The PFD's own state after power-up is arbitrary too. Once the reset path was resized for a shorter overlap, the operating point at ff_cold resolved with up set, and up stayed high from the end of the bench's start-up clear (1.25 ns) to the first fdiv edge (2.2 ns). That set the flag in the cases with no later clear, so wide_flag_short failed at ff_cold with no wide pulse in any reference cycle. The start-up clear of every case now comes at 7 ns, after the first pair of edges has returned the PFD to idle, and the flag is read from 8.5 ns on.
