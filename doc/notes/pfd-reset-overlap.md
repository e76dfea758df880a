# PFD reset overlap

The target overlap of up and dn at zero phase error is about 150 ps. The first cut, with four inverters of delay after the reset NAND, gave 490 ps in the pfd bench at tt, because minimum-width PMOS pull-ups in the flip-flops and the heavy load on the Q nodes made every gate of the reset loop slow.

The delay inverters were removed, so the reset NAND now drives the clear line directly, and the output NAND and the clear NAND3 of each flip-flop were widened. The wide-pulse detector now taps the buffered up and dn outputs instead of the Q nodes. The pfd bench now gives 270 ps at tt, 340 ps at ss_hot and 226 ps at ff_cold. That is still above the target. The loop is three gate delays, so closing the remaining gap needs larger flip-flops and more current than the 0.1 mA budget (the bench reads 110 uA at tt).
