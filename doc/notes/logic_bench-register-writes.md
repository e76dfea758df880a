# Register writes lost at the reset release

The logic bench's cases wrote the timing register right after releasing rst_n, to shorten the bias wait to 32 cycles. pll_ctrl releases its own reset through two flip-flops, so that write arrived while the registers were still held in reset, and every case ran with the default wait of 1,504 cycles. It showed when the sequencer gained a second wait before the band search: four cases then ran past their 4,000-cycle budget with the band search not yet started. A trace of the timing register read 94, the default, through the whole case.

The bench now waits three reference cycles after the release before it writes, and reads every written register back, failing the case on a mismatch.
