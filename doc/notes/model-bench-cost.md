# Model bench: the oscillator's runs set its cost

The model bench took 16 to 32 CPU-minutes a corner, and the fault c1_tenth reran all of it at every corner. Nearly all of it was the oscillator. Each point was repeated until the varactor gates' mean came within 2 mV of vbias_var, and each repeat moved the preset by the last offset. The gates' mean moves by about 1.17 V per volt of preset, so the update overshot and a point took three runs of about 7.5 s. The tables held 15 points at each of three temperatures, the core's bare current was measured at every temperature though the model reads it at one, and bandwidth and phase margin waited for all of it.

The locked rows are now spread over three benches, each measuring what it needs:

| Bench | Rows | What it runs |
|---|---|---|
| model | bandwidth, phase_margin | Gm search, nearest band, lock voltage and Kvco from a few oscillator runs, the varactor node and the filter by AC, the pump's DC sweep |
| plant | no_slip_heating, no_slip_cooling, cold_start | the tables at -40, 27 and 125 °C, every block of the phase-domain model, both ramps, the cold start through the logic |
| noise | random_jitter, phase_noise (tt) | the model bench's lock point and linearised loop, then the noise budget |

The oscillator's runs are now carried by `model.blocks.Oscillator`. Each point starts from the preset offset of the nearest finished run, and the search's next code from the trend of the offset with the cells on. A repeat moves the preset by a secant. The varactor sees vtune less the gates' mean, so a run whose gates end r away from vbias_var is taken at vtune - r. The gates then need only come within 12 mV, where the C-V curve is straight. The search's runs still settle within 2 mV, because the amplitude moves by about 0.5 mV per mV of gate offset and code 3 at tt ends within 4 mV of the set amplitude. Where the vco bench's `oscillate` can start the operating point from a finished run's, the runs do so, and a temperature where that separate operating point fails goes without it.

The model bench finds the band nearest 4.0 GHz at vmid from band 8 with 1/f² taken as linear in the band code, and runs every band it takes and its neighbour across 4.0 GHz unless the prediction puts that neighbour clearly farther away. Two runs 50 mV either side of the predicted lock voltage must bracket 4.0 GHz. A parabola through them and the nearest other run on the band gives the lock voltage and Kvco.

Kvco and so the bandwidth row moved at ss_hot. The old bench took Kvco as the slope of the tank fit, ten terms over 0.3 to 1.4 V, at the lock voltage: 710.7 MHz/V at ss_hot (band 6, 0.852 V, 125 °C). That band's own runs at 0.80, 0.85 and 0.90 V in the same old run give 692 MHz/V at 0.852 V, because the curve bends by about 1.4 GHz/V² there and the fit, which only holds each point within 0.2%, does not follow it. The short bench reads 686.5 MHz/V from its runs, so the bandwidth falls from 2.946 to 2.851 MHz, and the phase margin goes from 65.38 to 65.59°. At tt the fit's slope and the runs agree within 1% (981.3 against 974.9 MHz/V). The plant still takes Kvco from its fitted table, which is what its ramps and cold start step through.

The plant bench's PFD and pump-start runs step at 10 ps instead of 2 ps. On the same tt deck the reset overlap moved from 136.09 to 136.36 ps and no start share by more than 4e-4, at 14 against 38 s and 23 against 98 s of CPU. `model.corner.characterise` without an `Oscillator`, as the loop bench calls it, runs exactly as before.
