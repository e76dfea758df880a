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

## Repair: the pump's current

The bandwidth follows Icp·R1·Kvco, and Kvco at the lock point spreads from 645 MHz/V (gates free, ss_hot) to 1,067 MHz/V (ff transistors with high-resistance, high-capacitance passives at 27 °C, a corner crossing), which the bandwidth's ±30% window only just holds. Icp·R1 is fixed by the reference, so the loop gain was lowered at its source: the bias block's pump reference resistor went from 42.5 to 54.8 kΩ, and the pump's unit current from 20 to 15.5 µA (code 1 from 243 to 189 µA at tt). The pump's cascode resistors went from 10 to 12.9 kΩ, so that the cascodes keep their 0.2 V. The filter, the pump's segments and its replica buffer are unchanged. Lowering R1 instead would have raised the zero toward the crossing and cost phase margin, most at the corners that have the least.

The model bench before and after, on the schematic with vco_core extracted (`signoff sim` of the model bench at the three corners and, with `benches/crossings.toml`, at its four crossings; the fifth crossing, ff at 1.89 V and 125 °C, came from a configuration outside the project that includes `benches/crossings.toml` and adds that corner):

| Corner | Bandwidth before (MHz) | Phase margin before | Bandwidth after (MHz) | Phase margin after | Icp after (µA) |
|---|---|---|---|---|---|
| tt | 3.999 | 59.9° | 3.173 | 62.0° | 189.3 |
| ss_hot | 2.924 | 64.7° | 2.312 | 65.9° | 159.0 |
| ff_cold | 3.507 | 59.5° | 2.788 | 59.8° | 224.5 |
| ss_cold | 3.169 | 63.8° | 2.504 | 65.1° | 170.0 |
| ff_hot_low | 3.788 (from the block runs; the bench's pump fit failed at 1.3%) | 59.1° | 3.056 | 60.2° | 217.9 |
| ss_passives_low | 3.567 | 61.7° | 2.832 | 61.7° | 224.2 |
| ff_passives_high | 4.466 | 55.5° | 3.575 | 59.4° | 165.5 |
| ff, 1.89 V, 125 °C | 3.848 | 59.0° | 3.145 | 60.2° | 236.7 |

Every corner and crossing now lies 10% above 2.1 MHz (ss_hot) and 8% below 3.9 MHz (ff_passives_high) or further inside. Before the repair ss_cold and ss_passives_low failed the varactor's AC run on a cosh overflow, and the first column at those two comes from the rerun with the bias block's operating point as the start.

The rows that the pump touches, from `signoff sim` of the loop, plant, spur, pump, pump_off, bias and PFD benches at tt, ss_hot and ff_cold after the repair: reference_spur -69.3, -78.2 and -64.4 dBc (-67.7, -76.2 and -63.7 in the clean-clone CI run of 97748d8), pump_mismatch 0.67, 2.07 and 0.89% (1.12, 3.34 and 0.75), lock 4.6, 21.3 and 4.3 ps (4.2, 15.9 and 9.3), lock_detect 1 at each, model_agreement 5.9, 6.2 and 8.4%, no slips on either ramp, cold start 33.4 to 33.8 µs. At tt the noise bench gives 0.457 ps of random jitter (0.420 in that run) and the free-running phase noise is unchanged at -100.0 dBc/Hz.
