# Band search count window

The first band search counted fdiv over 257 reference cycles, not 256. The start of the window was the synchronised count held one cycle before the state machine entered the count, and the end was read one cycle after the count ended, so every count came out about one high. In the unit test with band 7 at 4.01 GHz and band 8 at 3.95 GHz, band 7 read as too fast and the search picked band 8. The count's timer is now loaded with 254, so the two samples are exactly 256 cycles apart, and the test picks band 7. The timer was later loaded with 255 when the count was given a register of its own (see the note on the flow's slow-corner slack).
