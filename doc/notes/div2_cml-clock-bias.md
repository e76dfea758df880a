# div2_cml: latch tails collapsed with the clock gates at 1.0 V

The first cut biased the clock gates at 1.0 V and used 6 µm clock devices, 4 µm data and latch pairs and a 6 µm reference diode. In the div2_range bench at tt it divided at none of 3.3, 4.0 and 4.8 GHz, and the outputs did not move. The operating point showed why: the reference diode needed 0.89 V for its 100 µA, the tails sat at 21 mV in the triode region and carried about 0.16 mA each, so the loads dropped only 36 mV. The kit's NMOS thresholds (about 0.65 V at these widths) leave no room for the data pair, the clock pair and the tail below a 1.6 V output level with the clock at 1.0 V.

The fix raises the clock bias to 1.2 V with the res_high_po divider, widens the clock, data and latch devices to 8 µm and the reference diode to 10 µm (tails 100 µm). The tails now keep about 0.2 V at the clock crossing, and div2_range divides at all three frequencies at tt, ss_hot and ff_cold.
