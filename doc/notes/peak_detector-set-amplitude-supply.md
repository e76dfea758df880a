# The detector's set amplitude scales with vdd

The replica gate is ct plus (2/9)*vdd, made from ratios of identical res_high_po units, so it is 0.4 V a side at 1.8 V and moves with the supply. No supply-independent voltage reaches the block, and the bias current is proportional to absolute temperature, so a current times a resistor would drift more. At ss_hot (1.71 V) the detector bench settles at -7.2% of 800 mV and at ff_cold (1.89 V) at +7.1%. About 5% of each is the supply, and the rest is tracking. This takes most of the ±10% amplitude row before mismatch is added. A reference from the regulator or a bandgap in place of vdd would remove the supply term.
