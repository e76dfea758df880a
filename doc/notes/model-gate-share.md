# Model: the gates' share of a vtune change

The model read the loop's bandwidth at tt as 3.72 MHz, under the 3.9 MHz limit, while the loop on transistors crossed unity near 4.0 MHz. The model takes the varactor's node from an AC run of the varactor on the bias block with the tank held at 0.7 V DC. Above the gates' bias pole (near 36 kHz) the gates follow a vtune change by c_var / (c_couple + c_var), which that run put at 13.8% at tt, so the model's oscillator gain above the pole was Kvco times 0.862. The loop crosses unity at 3 to 4 MHz, far above that pole, and sees the gain of the oscillating tank, where the gates follow only about 7% of the step. The model's gain at the crossing was about 7% low. model_agreement (6.4% at tt) could not resolve an error of that size.

## The oscillating tank

A vtune step on the oscillator's deck shows why. Two 40 ns runs at the lock voltage start alike and step vtune by -30 and +30 mV at 12 ns, and their difference is read over whole cycles 8 to 28 ns after the step (`model.blocks.stepped_gain`). At tt (`signoff sim signoff/alktankclock.toml model --corner tt`, schematic, vco_core extracted) the gates follow 7.11% of the step, the tank's common mode falls by 6.53% of it, the oscillator moves by 907 MHz/V, and vtune delivers 2.115 pF of charge per volt. The load is close to the resting fit's 2.20 pF, so the varactor's capacitance averaged over the swing is not far from its resting value. What differs is the tank's common mode. A higher vtune raises the amplitude a little, the pair's mean gate voltage falls with it, and the coupling capacitors drag the gates down. Relative to the tank the gates follow 13.6%, as at rest, but relative to ground only 7.1%.

| Corner | Gates follow (resting fit) | Gates follow (step) | Tank's common mode | Gain, gates free (MHz/V) | Kvco, gates held (MHz/V) |
|---|---|---|---|---|---|
| tt | 13.8% | 7.11% | -6.53% | 907 | 975 |
| ss_hot | 8.9% | 6.00% | -3.91% | 645 | 687 |
| ff_cold | 18.9% | 16.65% | -0.52% | 789 | 939 |

## Fix in the model

The model's node network now has the tank's common mode as a source inside the core: it falls by tank_share of vtune, and the gates' row of the capacitance matrix carries tank_share times the coupling. From the resting fit the well and coupling capacitance and the gate resistance stay. The step's load and gates' share set the varactor's averaged capacitance and tank_share (`model.fits.swing_varactor`), which comes to 6.2% at tt against the 6.5% read directly from the tank. The kernel's modes come from a general eigen decomposition, since the matrix is no longer symmetric. The plant, loop and noise benches take the same varactor node from their own step.

The model bench prints the gain with the gates free and the model's gain above the pole (Kvco less the gates' share), and the own row loop_gain_step holds them within 2% of each other. They agree within 0.2% at tt, 0.1% at ss_hot and 0.8% at ff_cold. With the resting share in place of the step's they would differ by 7.4% at tt and 3.5% at ff_cold.

With the step's share the model reads 3.999 MHz and 59.9° at tt, 2.924 MHz and 64.7° at ss_hot, and 3.507 MHz and 59.5° at ff_cold, so tt misses the bandwidth row by 2.5%.
