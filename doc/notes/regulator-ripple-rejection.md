# Regulator ripple rejection at 1 MHz

The regulator (`spice/ldo.sp`) must reject 1 MHz ripple on vdd by 30 dB at ss_hot, where it has only 0.21 V of headroom. Its pass device cannot be kept in saturation there: at 4.5 mA and 0.21 V across it, the kit's low-threshold PMOS has an output conductance near 5 mS at every length from 0.35 to 2 µm, and its transconductance is only seven to ten times that. The ripple that this conductance lets through has to be cancelled by the loop, so the figure is set by the loop's admittance at 1 MHz, roughly the pass device's transconductance times the error amplifier's transconductance over the pass gate's capacitance.

All runs below are the `ldo` bench at ss_hot on the schematic (the core is the extracted one), through `signoff sim signoff/alktankclock.toml ldo --corner ss_hot`.

| Step | Change | Rejection (dB) |
|---|---|---|
| 1 | 5T amplifier at 40 µA, pass 4000/0.5 µm | 25.6 |
| 2 | amplifier at 80 µA | 29.2 |
| 3 | pass 3000/0.35 µm, a smaller gate for the same current | 31.7 |
| 4 | 2 pF on the regulator's reference input | 32.5 |
| 5 | amplifier at 320 µA | 36.1 |
| 6 | mirror loads 40/1 µm for output resistance | 39.3 |
| 7 | amplifier back to 160 µA for phase margin at ff_cold | 36.8 |
| 8 | divider trimmed 3% for the amplifier's systematic offset | 40.2 |

At 320 µA the loop crossed over near 230 MHz at ff_cold with 48° of margin, so the amplifier runs at 160 µA, where the margin is 58° at ff_cold and 70° at ss_hot, and the rejection at ss_hot is 40.2 dB. The gate's ripple reaches the reference input through the input pair's Cgd, and with the bias block's 600 kOhm filter behind it, the reference carried -48 dB of ripple. The 2 pF at the input holds that down. The amplifier's low-threshold mirror loads matched the gate's level and halved the systematic offset, but their lower output resistance cost 12 dB, so the loads are standard-threshold devices and the divider is trimmed instead.

## Failures met on the way

- The oscillator's varactor overflowed its model's cosh in the operating points of the load range, so the bench leaves the varactor out. It has no path to vcore but through the tank, which the bench shorts.
- A DC sweep of the core's bias to set the load current took nearly three minutes at one corner, with gmin stepping at every point. A current load beside the core sets the range instead.
- With the core off, the pass device's leakage at 125 °C lifts vcore to 1.67 V, since only the divider's 7.5 µA loads it. A divider of 25 kOhm a side (30 µA) still left vcore at 1.61 V and cost 4 dB of rejection and 11° of margin, so the divider stayed at 100 kOhm. The core pulls vcore back once it is enabled.
