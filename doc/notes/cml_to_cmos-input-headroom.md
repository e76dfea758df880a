# cml_to_cmos: no headroom for mirror loads at the CML level

The first cut was an NMOS pair with PMOS current-mirror loads and complementary mirror outputs driving inverter chains. At the operating point of the div2_range deck at tt, the pair's sources sat at 0.68 V and its drains at 0.76 V, so the pair had under 0.1 V across it. With inputs near 1.6 V, the pair's Vgs (about 0.9 V) and the PMOS diodes' Vsg (about 1.1 V at 2 µm) do not fit in 1.8 V. The mirror outputs also could not fall below the pair's sources, which lie above the inverters' trip point.

The fix uses res_high_po loads of 3.3 kΩ (0.9 V swing at 280 µA) and AC-couples each output through 50 fF into an inverter biased at its own trip point by a 50 kΩ feedback resistor. The duty cycle then no longer depends on the amplifier's output level. The div_chain bench gives 48.5% single-ended and 50.0% differential duty cycle at tt.
