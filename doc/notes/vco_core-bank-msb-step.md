# Drawn core: the bank's MSB step vanished

On the extracted core, band 8 ran 5.8 MHz above band 7 at tt (core bench variant with both bands side by side, varactor at 0.85 V), where it must run about one step below. The vco bench counts a pair of codes whose higher code does not lower the frequency as -100% overlap, so band_overlap would fail. The schematic already showed the problem in part: band 8 sat only 14.8 MHz below band 7, against about 50 MHz for the other steps.

The cause is the MSB's switch, which had been doubled to 256 um to keep the tank's Q near 50 at band 8 for the Gm search. A switch's off capacitance sits in series with its MIM plates, so a bit adds only C^2 / (C + C_off) when it turns on. With the MSB's switch twice as wide for its capacitance as the other bits', the MSB added about 1.3 LSB steps less than eight, and the drawn plates' own capacitance to the substrate, which adds to C_off, took the rest.

The fix scales every switch with its capacitors (32, 64, 128 and 256 um for 1, 2, 4 and 8 units), so that C_off takes the same share of each bit and the steps stay binary whatever the plates add. The lower bits' Q rises to that of the MSB. With the same variant bench, band 8 then sat 52.6 MHz below band 7 at tt.
