# Varactor tuning at ff_cold with the real bias

With the real bias block (vbias_var 0.40 V above vmid), the real loads and the gates settled, the vco bench gave the tuning of the band nearest 4.0 GHz as below (first varactor, 560 units a side, 6.5 pF coupling).

| Corner | Below vmid (MHz) | Above vmid (MHz) | Kvco at lock (MHz/V) |
|---|---|---|---|
| tt | 156 | 260 | 717 |
| ss_hot | 198 | 188 | 687 |
| ff_cold | 96 | 336 | 663 |

The tuning row below vmid failed at ff_cold, where the kit's varactor model moves the C-V curve by 0.112 V, so the steep part of f(vtune) lay between 0.95 and 1.15 V, above vmid. A sweep of vtune from 0.15 to 1.35 V at ff_cold and ss_hot showed that no single offset gives both rows 145 MHz with that varactor. Lowering the offset moves the steep part down, raising the tuning below vmid at ff_cold by about 680 MHz/V of offset and lowering the tuning above vmid at ss_hot by about 430 MHz/V. The two meet near 148 MHz at an offset of about 0.32 V, with no margin.

The varactor is therefore 20% larger (672 units a side) with the coupling capacitors scaled to keep five times its largest capacitance (7.7 pF), and the gates are biased 0.30 V above vmid. A run at 0.32 V with a varactor 10% larger gave 140 MHz below vmid at ff_cold and 157 MHz above it at ss_hot, which set the final step. The larger varactor lowered every band by about 4%, so the fixed capacitor was cut from 0.31 to 0.23 pF to bring the band nearest 4.0 GHz back to the middle of the bank at every corner.

The bias block sets the offset by the length of its string resistor xstrvar, so this varactor needs that resistor at 0.30/0.40 of its 0.40 V value. Until that is changed, the tuning row below vmid at ff_cold fails with the repository's bias block.

The vco bench then gave these figures for the band nearest 4.0 GHz.

| Corner | Below vmid (MHz) | Above vmid (MHz) | Kvco at lock (MHz/V) | C3 at lock (pF) |
|---|---|---|---|---|
| tt | 242 | 264 | 875 | 2.08 |
| ss_hot | 269 | 169 | 677 | 1.52 |
| ff_cold | 177 | 388 | 1005 | 2.59 |

With the repository's bias block at 0.40 V, the same varactor gave 111 MHz below vmid at ff_cold.

The cost is a steeper varactor at the lock point, where Kvco moves from 677 MHz/V at ss_hot to 1005 MHz/V at ff_cold (±20% about their middle), and a control node of up to 2.6 pF. At the first offset of 0.40 V the corners had agreed within ±4%.
