# Charge pump up/down mismatch at the top of the window

The first cut of the pump bench at ss_hot showed 10.3% mismatch at vctrl = 1.25 V and a 4% offset over the whole window. The offset came from the enable switches in the sources of the mirror segments: the reference's switch had a 1 um finger and the segments' switches 4 um fingers, and with the mirror near weak inversion a few millivolts of difference in switch drop moved the current by several percent. The loss at 1.25 V came from the PMOS stack running out of headroom at 1.71 V, where the steering switch alone dropped 100 mV.

Every segment switch now repeats the reference switch's finger exactly, the PMOS sources and cascodes use L = 1 um, and the switches are twice as wide. The pump bench now gives 0.89% at tt, 3.7% at ss_hot and 1.2% at ff_cold, with the worst point at vctrl = 1.25 V in each case.
