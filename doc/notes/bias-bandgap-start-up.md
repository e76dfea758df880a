# Bandgap start-up

The bandgap's first start-up circuit pulled the mirror gate (bgg) down through an NMOS while a quarter-size copy of the branch current was below a 0.5 uA sink. After a 1 us vdd ramp at tt, the core relaxed for tens of microseconds instead of starting: each kick raised the current past the trip point, the kick released, and the amplifier's output (bgo) had not moved from ground, so the current fell back. The amplifier's output is a high-impedance node that integrates the small difference current of its input pair, and with its 5 pF compensation capacitor it needed over 40 us to climb to its working level near 0.73 V.

The kick now charges bgo from vdd through a weak PMOS whose gate is the sense node, so the second stage turns the mirror on and the amplifier only has to trim it. In that run the core reached its working point about 0.5 us after vdd at tt.

With the simulator in the kit's compatibility mode (ngbehavior=hsa, as signoff runs it), a second fault appeared at 70 and 125 C: the sense node stayed at 0.72 V because the quarter-size sense copy could not pull it up against the sink (a 1.8/4 um NMOS from vbn), so the kick stayed on and held bga and bgb 22 mV apart, with vmid 16% high at 125 C. The sink is now a 0.6/1 um NMOS at the diode's length against a half-size sense copy, and the sense node sits near vdd at every corner.

Two smaller errors showed at the crossings. The amplifier's tail came from the beta multiplier, whose current doubles from -40 to 125 C while the bandgap's stays flat, so the first stage's two load drains parted and vmid read 1.9% high at ff 125 C. The tail is now one branch current and the second stage is sized for the load's current density, and vmid reads 0.853 V there. With that offset gone, vmid fell by 1.4% from -40 to 125 C at tt. R1 was shortened by 6% (20.3 kOhm) and the string by 2.3% to keep 0.85 V, and vmid now stays within ±0.2% over the same range.
