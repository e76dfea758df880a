# Model against the transistors: the pump's start

The loop bench at tt compared the model's 1 ns step with the whole loop on transistors and gave 28.4%, then 21.9% once the pump started after the vtune dip (see the loop note on the pump's start), against the 20% row. The transistors corrected the first cycles about half as fast as the model (835 against 677 ps at cycle 3), and the rise of vctrl per nanosecond of error grew from 70 mV in the first cycle to 127 mV in the fifth, while the error fell.

Two block runs ruled out the filter. An ideal 240 µA, 1 ns current pulse into the filter with the oscillating varactor on vtune raised vctrl by 128 mV at 0.8 ns and 68 mV at 2 ns, where the model's network gives 123 and 70 mV. The PFD and pump with vctrl held delivered 235 fC a 1 ns pulse with the enable high from the start. With the enable rising half a reference period before the first pulse, as the loop bench does, the pulses delivered 123, 101, 125, 172 and 213 fC, so the pump's current builds up over about five cycles after its enable.

The model bench now measures that build-up (charge a pulse after the enable, as a share of the settled charge) and the model and plant apply it to the first cycles after the pump's enable. Against the same transistor run the model then differs by at most 8.9% of the step, at cycle 28, where the transistors' undershoot (-74 ps) is smaller than the model's (-132 ps).
