# Wide flag state after power-up

The sticky wide flag is a NAND latch with no reset of its own, so its state after power-up is arbitrary. In the first run of the pfd bench, the two cases without a clear pulse started with the flag set and held it for the whole run, which read as a wide pulse at 0.2 ns and at zero phase error.

The latch is left as it is because the logic clears it once every reference cycle. Every case of the pfd bench now starts with one wide_clear pulse before the first reference edge. The logic must issue wide_clear at least once after reset before it reads the flag.
