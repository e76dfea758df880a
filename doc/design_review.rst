Design review
=============

The plan was reviewed twice before and during the first build, by reading and hand calculation. The first review (R1 to R9) was worked into the plan before any circuit was drawn. The second (S1 to S4) came while the first loop was being built, and each case was run on the shortest bench that shows it. The table gives the failing case, its severity, the fix, and the bench or test that covers it. Where the test is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the varactor's gates on the tank, the steep part of its C-V curve falls at or below the bottom of the control window, so tuning above vmid is a third of the 145 MHz that the temperature budget needs.
     - blocking
     - Gates AC-coupled through MIM and biased from vbias_var, which the simulated C-V of the kit's varactor puts at vmid + 0.4 V rather than the planned + 0.3 V.
     - ``vco`` bench: rows ``tuning_down`` and ``tuning_up`` (145 MHz each side). With vbias_var = vmid + 0.3 V the first cut gave 108 MHz upward at ss_hot, because the kit's varactor sits higher than planned. With vmid + 0.4 V both rows hold at every corner (172 MHz or more).
   * - R2
     - The filter was designed from separate poles. The exact ladder, with the varactor's control node as the third capacitor, gives 51.4° and not 59°.
     - blocking
     - New values (320 µA, 3.9 kΩ, 68 pF, 0.6 pF, 500 Ω) designed on the exact ladder with C3 measured.
     - ``tests/test_ladder.py`` gives 51.4° on the old values and 65.8° on the new ones at C3 = 1.3 pF and 400 MHz/V. The ``vco`` bench prints C3 and Kvco at each corner. The model's ``phase_margin`` row is not built yet (pending).
   * - R3
     - Forty reference cycles cannot show lock from a 1 ns error, because the zero at fc/5 leaves a tail of about 34 cycles.
     - serious
     - The loop bench runs 100 cycles with C1 and vctrl preset within 10 mV of the lock voltage and reads its rows over cycles 90 to 99. The lock detector counts fdiv over the last 16 cycles.
     - ``loop`` bench: rows ``lock_typical`` and ``lock_detect_typical`` at tt, ``lock`` and ``lock_detect`` at every corner.
   * - R4
     - A DC-fed replica misses the followers' conduction-angle offset, so the amplitude loop would settle 16 to 24% high.
     - blocking
     - Weak-inversion followers with a replica biased to track the offset over temperature. The simulated replica needs seven times the followers' mean current density, not an eighth, because the followers conduct only near the crests (see the detector notes).
     - ``detector`` bench with a 4 GHz sine of the set amplitude at -40, 27 and 125 °C at every corner: rows ``detector_tracking`` (±2%) and ``detector_check``.
   * - R5
     - The core tail could not reach the set amplitude at ss_hot with the coil at Q = 10.
     - blocking
     - Tank loss measured, core 2.8 mA during the search, four 0.4 mA cells, ceiling 6.1 mA.
     - ``vco`` bench prints the tank resistance and the amplitude. The loop bench's Gm trials, which follow the search's rule with a 2.8 mA core, end on codes 15, 15 and 3 at tt, ss_hot and ff_cold, and at ss_hot all four cells give 691 mV, so the amplitude loop must raise the tail there. The transistor ``amplitude`` bench that runs the search and the loop from reset is not built yet (pending).
   * - R6
     - The wide flag was sampled only at the reference edge, after the pulse had ended, so a slow oscillator never raised loss of lock.
     - serious
     - A sticky, set-dominant latch in the PFD, read and cleared by the logic once a reference cycle.
     - ``pfd`` bench: rows ``wide_flag_short``, ``wide_flag_long``, ``wide_flag_sticky``, ``wide_flag_sticky_lead`` and ``wide_flag_cleared``. The slow-oscillator case of the logic bench comes with the logic bench (pending).
   * - R7
     - The amplifier railed while the search held the tail, and the pass test compared two nulled nodes.
     - serious
     - The amplifier follows fixed_bias while disabled, and the pass test strobes the comparator against a 90% check tap.
     - ``amplifier`` bench (row ``amplifier_follow``), ``amplitude_loop`` bench (row ``amplitude_handover``), ``detector`` bench (row ``detector_check``). The calibration-failure case of the logic bench is pending.
   * - R8
     - The amplitude bench, not the loop, was the longest run.
     - serious
     - Benches are budgeted in transistor-steps.
     - The ``loop`` bench prints its steps, transistors and minutes. The README records the CI wall time and the loop's run time.
   * - R9
     - The noise table did not add up.
     - minor
     - Pump and PFD floor target of -108 dBc/Hz.
     - The model's jitter integration and its known-answer test come with the model (pending).
   * - S1
     - In lock the Gray count of fdiv changes at the reference edge, so sampling it there can read 15 or 17 and report a false loss of lock.
     - serious
     - The count is captured on the reference clock's falling edge, half a cycle from the fdiv edge, then retimed.
     - ``tests/test_lock_detector.py``: a case with fdiv jittering ±300 ps around the reference edge stays locked for 100 cycles.
   * - S2
     - The charge pump had no off state, so during the band search it fought the clamp and the loop tracked a range of bands.
     - serious
     - ``enable`` port on charge_pump that turns every current source off. The sequencer that drives it comes with the logic.
     - ``pump_off`` bench, row ``pump_off_clamped``: vctrl stays within 5 mV of vmid with the clamp on and the pump disabled while the PFD sees 125 against 135 MHz.
   * - S3
     - Logic on one reference edge cannot both read and clear the wide flag every cycle.
     - serious
     - wide is captured on the falling edge, and wide_clear is a pulse from just after the falling edge to just after the next rising edge. The latch is set-dominant, so the end of the pulse cannot erase a comparison in progress.
     - ``tests/test_lock_detector.py`` (no lock through a sustained ±1 ns error), ``pfd`` bench rows ``wide_flag_sticky`` and ``wide_flag_sticky_lead``, ``cosim`` bench rows.
   * - S4
     - Nothing generates the regulator's reference, and an ideal one in the bench would hide a ripple-rejection failure.
     - serious
     - vref is to come from a vdd divider with a two-pole RC filter near 100 kHz in the bias block, and the ldo bench is to apply the ripple to that circuit too.
     - Not built yet: the ``ldo`` item in ``signoff/pending`` carries the rule.
