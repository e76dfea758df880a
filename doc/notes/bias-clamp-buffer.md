# Clamp buffer against a discharged loop filter

vmid_clamp must hold within 5 mV of its settled value when the clamp closes on a loop filter left at vctrl = 0.2 V. This limit is not met. The pump_off bench closes the clamp at 10 ns with a 100 ps edge and reads the largest deviation of vmid_clamp over 2.5 us (vmid_dev_mv), the same after the first 0.5 us (vmid_dev_late_mv), and the reference vmid behind the buffer (vmid_ref_dev_mv).

The clamp's transmission gate charges C2 (0.6 pF) and the varactor's control node (1.8 pF in the bench, behind R3) from 0.2 to 0.85 V within a few nanoseconds, about 1.6 pC, before any amplifier can respond. Holding that within 5 mV on a capacitor alone needs over 300 pF. C1 then follows through R1 with about 130 uA at first, which the buffer's loop does carry.

| Attempt | Change | vmid_dev_mv at tt | vmid_dev_late_mv at tt |
|---|---|---|---|
| 1 | NMOS follower output inside a one-stage loop | not run in the bench; a DC offset of 16 mV at tt and 31 mV at ss_hot 125 C (run without the kit's compatibility mode), because the follower's gate left the load PMOS no headroom | |
| 2 | two stages, PMOS output at 60 uA, 3 pF Miller, 10 pF on the output | 158.5 | 7.1 |
| 3 | 20 uA first stage, 120 uA output, 6 pF Miller, 30 pF on the output | 83.9 | 5.1 |
| 4 | as 3 with a 40 uA first stage | 77.1 | 2.0 |

Attempt 4 is in the block. It gives 74.8 and 2.5 mV at ss_hot and 79.7 and 1.3 mV at ff_cold. A smaller Miller capacitor (4 pF) gave 71.7 mV at tt in a shorter run of the clamp and filter alone, but peaked the output impedance above that of the output capacitor. The reference vmid moves by at most 0.76 mV through all of this, so the band search and the pump current keep their reference, and vctrl settles to vmid within the first 2 us.

With vmid now stiff, the pump_off bench also shows spikes of 9.0 to 12.5 mV on vctrl, 1 to 2 ns wide, at the PFD's edges while the pump is disabled. They coincide with the up and dn edges, so they come through the disabled pump's steering switches, and the clamp gate's resistance lets them through to vctrl. In the run of attempt 2, vmid_clamp moved by under 1 mV during them. The first cut read 2.85 mV on the same figure against a vmid taken from a resistor string with about 4 kOhm behind it.
