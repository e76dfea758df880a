# Comparator kickback through the select gate

The amplitude bench found the comparator's clock edge pushing cmp_ref up by about 60 mV and peak by 25 mV while the latch resolved, because peak has its 0.5 pF hold capacitor at the comparator's input while the selected tap reached the other input only through a minimum transmission gate of a few kilohms. The detector now puts a 0.5 pF capacitor on cmp_ref and widens the select gate to about 1 kOhm, so the kick is nearly common to both inputs. The taps themselves carry no capacitor, so the selected one slews at 4 mV/ns on its 2 uA sink. With 0.5 pF on each tap as well, the reference took about 250 ns to come down after the tank started in the tank bench, and the bench's balance at tt, -40 C read 3.6% high.

A deck of the detector at tt, 27 C, on a 4 GHz sine with the check tap selected and the comparator strobed every 8 ns from 300 ns gave:

| Select | peak - check before the strobes (mV) | Decisions |
|---|---|---|
| Minimum gate, no capacitor on cmp_ref | +5.1 | below at every strobe |
| Wider gate, 0.5 pF on cmp_ref (the design) | +1.8 | above at every strobe |
| Wider gate, 0.5 pF on cmp_ref (the design) | -2.1 | below at every strobe |
| Wider gate, 0.5 pF on cmp_ref (the design) | -5.9 | below at every strobe |

The comparator's error toward "below" falls from more than 5 mV to less than 2 mV, under 0.5% of the set value.
