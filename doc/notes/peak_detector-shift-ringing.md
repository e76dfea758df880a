# Ringing and offset of the shift amplifier

The amplifier that forces vset across the sense string feeds three matched PMOS copies, whose gates carry about 2 pF. Its first version drove those gates straight from the first stage, with the NMOS mirror's output node as the gates' level. The first stage's output then sat 0.17 V below its diode, and the finite gain left a systematic offset of 1.1 to 2.2 mV on sense. A second stage, an NMOS at the mirror loads' current density, now drives the gates, so the first stage's output sits at its diode's level and the offset is below 0.1 mV.

With a 2 pF Miller capacitor and a 40 kOhm zero, the loop crossed over at 1.3 to 3.2 MHz with 47 to 87 degrees of phase margin but only 1 to 5 dB of gain margin. The gate node and the sense string put poles near 3 to 5 MHz, and the large zero resistor flattened the gain around crossover. After the tank started in the detector bench, sense rang by ±1.5 mV near 4 MHz for about 600 ns. A 4 pF Miller capacitor with a 20 kOhm zero, with the first stage at 0.5 uA a side, crosses over at 0.45 to 0.8 MHz with 56 to 66 degrees of phase margin and at least 15 dB of gain margin over the corners and -40 to 125 C (loop broken at the sense input by an inductor). After the sine drive starts at ss_hot 27 C, peak - reference is within 0.3 mV of its value at 600 ns from 200 ns on, so the detector bench averages from 250 to 300 ns.
