Design review
=============

The plan was reviewed twice before and during the first build, by reading and hand calculation. The first review (R1 to R9) was worked into the plan before any circuit was drawn. The second (S1 to S4) came while the first loop was being built, and each case was run on the shortest bench that shows it. The first closed loop was then reviewed by reading its netlists, scripts and logs (D1 to D12), and the cases met while those findings were fixed are S5 to S8. The drawn core was reviewed against its extraction (L1 to L3). The refused CI runs were profiled by bench and corner and the CI budget reviewed (C1 to C6 and B1 to B5). The table gives the failing case, its severity, the fix, and the bench or test that covers it. Where the test is not built yet, the row says so and the item stands in ``signoff/pending``.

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
     - ``tests/test_ladder.py`` gives 51.4° on the old values and 65.8° on the new ones at C3 = 1.3 pF and 400 MHz/V. The ``model`` bench's row ``phase_margin`` at every corner, with the fault ``c1_tenth``.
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
     - Tank loss measured, core 2.8 mA during the search, four cells (0.6 mA each since D2), amplitude loop 1.5 to 4.5 mA.
     - ``vco`` bench prints the tank resistance and the peak at each Gm code (rows under D2). The transistor ``amplitude`` bench runs the search and the loop from reset: row ``amplitude``.
   * - R6
     - The wide flag was sampled only at the reference edge, after the pulse had ended, so a slow oscillator never raised loss of lock.
     - serious
     - A sticky, set-dominant latch in the PFD, read and cleared by the logic once a reference cycle.
     - ``pfd`` bench: rows ``wide_flag_short``, ``wide_flag_long``, ``wide_flag_sticky``, ``wide_flag_sticky_lead`` and ``wide_flag_cleared``. ``logic`` bench cases ``slow_oscillator_loss`` and ``slow_oscillator_recalibration``.
   * - R7
     - The amplifier railed while the search held the tail, and the pass test compared two nulled nodes.
     - serious
     - The amplifier follows fixed_bias while disabled, and the pass test strobes the comparator against a 90% check tap.
     - ``amplifier`` bench (row ``amplifier_follow``), ``amplitude_loop`` bench (row ``amplitude_handover``), ``detector`` bench (row ``detector_check``), ``logic`` bench case ``calibration_cannot_succeed``.
   * - R8
     - The amplitude bench, not the loop, was the longest run.
     - serious
     - Benches are budgeted in transistor-steps.
     - The ``loop`` bench prints its steps, transistors and minutes. The README records the CI wall time and the loop's run time.
   * - R9
     - The noise table did not add up.
     - minor
     - Pump and PFD floor target of -108 dBc/Hz.
     - ``tests/test_noise.py`` integrates a flat -100 dBc/Hz spectrum against its closed form; row ``random_jitter``.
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
     - vref comes from the bandgap in the bias block (0.75 V), filtered near 100 kHz, and the ldo bench is to apply the ripple to the bias block too.
     - ``bias`` bench rows ``bias_line`` and ``bias_psrr`` cover vref. The regulator is not built yet: the ``ldo`` item in ``signoff/pending`` carries the rule.
   * - D1
     - vbias_var, vmid and the detector's set value came from resistor strings on vdd, so vdd pushed the frequency by about 530 MHz/V through the varactor's gates and moved the set amplitude by ±5%.
     - serious
     - A bandgap on the kit's PNP with its own start-up sets vmid, vbias_var, vset, vref and the pump current, each filtered by two poles near 100 kHz. The varactor's gate bias resistors are 0.5 MΩ.
     - ``bias`` bench: rows ``bias_line`` (±1% over 1.71 to 1.89 V) and ``bias_psrr`` (30 dB at 1 MHz) at every corner. ``vco`` bench: row ``gate_bias_noise`` and the 1 MHz ripple run (``ripple_dev_khz_per_mv``, information). The ``phase_noise`` stretch row of the model is missed (see the noise notes).
   * - D2
     - With four 0.4 mA cells on the 2.8 mA search core the Gm search ended on every cell at tt and at ss_hot, short of the set value there.
     - serious
     - Four 0.6 mA cells copying a 60 µA cell_bias at 1:10, sized from the oscillating tank; the bank's MSB switch is doubled because the search runs with that bit on.
     - ``vco`` bench, the search's rule at band 8 with vctrl at vmid: rows ``gm_search_stops`` (every corner), ``gm_cells_typical`` (one to three cells at tt) and ``gm_spare_fast`` (a spare cell at ff_cold). The ``amplitude`` bench prints the chosen code.
   * - D3
     - The detector read one side's crest, which the common-mode second harmonic puts 4 to 7% below half the differential peak.
     - blocking
     - Crest followers on both sides into peak and a trough hold node against them, so the harmonic cancels; the set value comes from vset.
     - ``detector`` bench: row ``detector_harmonic`` (a harmonic in the drive moves the balance by under 0.5%). ``detector_tank`` bench on the oscillating tank with the real bias at -40, 27 and 125 °C: row ``detector_tank_tracking``. Row ``amplitude``.
   * - D4
     - Kvco at the lock point spread from 440 to 710 MHz/V, which took the bandwidth under its floor at ff_cold.
     - serious
     - vbias_var and the pump current come from the reference; Kvco is measured at each corner's lock point with the gates settled.
     - ``model`` bench: rows ``bandwidth`` and ``phase_margin`` at every corner, from the linearised loop with the blocks measured at the corner.
   * - D5
     - Benches ran blocks on ideal bias and stand-in loads: the vco bench missed the whole deck's frequency by up to 127 MHz, the pump bench ran code 2, and the CML divider was never tried at the calibrated amplitude.
     - serious
     - The vco bench holds the real bias, div2_cml with both converters and the peak detector. The pump bench runs code 1 from the bias block. A divider run at 0.36 V a side.
     - ``vco`` bench rows, ``pump`` bench row ``pump_mismatch`` at code 1, ``div2_low_amplitude`` bench row ``div2_range_low_amplitude`` at every corner, and row ``model_agreement``.
   * - D6
     - No fixed gate-bias offset centres the kit's varactor at every corner, because its ss and ff models shift the C-V by ±0.112 V.
     - serious
     - A varactor 20% larger and an offset of 0.30 V chosen from the measured C-V; at 0.40 V the ff_cold corner gave 111 MHz below vmid.
     - ``vco`` bench: rows ``tuning_down`` and ``tuning_up`` at every corner with the real bias and loads.
   * - D7
     - Two poles at 10 kHz would not settle within the calibration, and the clamp hung the filter's 71 pF on vmid's filter, pulling it 0.38 V.
     - serious
     - Filters near 100 kHz that settle within the bias wait; the clamp is driven from its own buffer (vmid_clamp); the varactor's gates are precharged through a CMOS switch while the core is off.
     - ``bias`` bench row ``bias_settle``. ``pump_off`` bench from vctrl at 0.2 V: rows ``clamp_vmid_hold`` (vmid within 5 mV), ``clamp_settle`` and ``pump_off_clamped``. The ``cold_start`` stretch row of the model.
   * - D8
     - Every check was relative to the same reference, so a bandgap that had not started or had settled low passed calibration.
     - serious
     - A reference-good comparator of vmid against 0.42·vdd, which does not depend on the bandgap; the sequencer waits for it with a timeout and a status bit.
     - ``bias`` bench: rows ``bias_start_fast``, ``bias_start_slow`` and ``bias_good_level``, and the fault ``bias_string_mirror_short`` (a reference settled at 83% keeps reference good low). ``logic`` bench case ``reference_never_good``.
   * - D9
     - A pump code picked from two 256-cycle counts cannot resolve Kvco, so the code and the bandwidth would flip by a third.
     - serious
     - No calibration picks the pump code; it stays at code 1 from reset and Icp·R1 is held by the reference.
     - ``model`` bench row ``bandwidth`` at every corner.
   * - D10
     - A bias wait long enough for the filters made the amplitude bench from reset cost about 7 CPU-hours a sample.
     - serious
     - The bias wait is a register field; benches shorten it and preset the filter and gate nodes at their settled values.
     - ``amplitude`` bench prints its steps and CPU minutes; the README records the CI wall time.
   * - D11
     - Had fixed_bias dropped to 1 mA after the search, the hand-over would have cut ss_hot's tail from 5.2 to 3.4 mA.
     - minor
     - fixed_bias is the 2.8 mA search current from reset to the hand-over, and the amplifier follows it while disabled.
     - ``amplitude_loop`` bench row ``amplitude_handover``; the ``amplitude`` bench prints the tail step at hand-over.
   * - D12
     - The loop bench placed the reference from a preset run's divider edges, and at ss_hot the first phase error was 0.49 ns, not 1 ns.
     - minor
     - The bench reruns the loop deck's own first cycle to place the reference, and fails when the first error is not within 10% of the step.
     - ``loop`` bench prints ``first_error_ps`` at every corner; row ``model_agreement``.
   * - S5
     - Noise of the bias block's sinks, mirrored 100 times into the core's tail and 10 times into each cell, moved the tank's common mode and through the AC-coupled gates the frequency: the noise budget gave 1.73 ps of random jitter.
     - serious
     - The gate of the core and cell sinks is filtered at 160 kHz (300 kΩ and 3.3 pF) inside the bias block.
     - The model bench's noise budget at tt: row ``random_jitter``; ``pn_1mhz_dbc`` is printed against the stretch row.
   * - S6
     - The varactor's gates, behind 0.5 MΩ, drop by about 0.1 V as the oscillation builds and recover in about 4.5 µs, so a band search started after the pass test counted a frequency up to 100 MHz high.
     - serious
     - The sequencer waits the bias wait again between the pass test and the band search.
     - ``tests/test_rtl_sequencer.py`` and the ``logic`` bench's cases run the whole sequence; the wait is described in the logic's guide.
   * - S7
     - With the pump disabled, its steering switches still followed the PFD and kicked vctrl by 9 to 12 mV against the buffered clamp.
     - minor
     - Series switches open the pump's output while enable is low.
     - ``pump_off`` bench row ``pump_off_clamped``.
   * - S8
     - After core_enable the amplitude amplifier, following fixed_bias, slews core_bias from the core-off level at about 2 V/µs, so the Gm search's first strobes saw 0.02 to 1.4 mA of tail and took every cell at every corner.
     - serious
     - The sequencer waited 128 reference cycles after core_enable before the search's first strobe. A switch in the amplitude amplifier now ties core_bias to fixed_bias while the amplifier is disabled, and the wait is 42 cycles (B3).
     - ``amplitude`` bench from the logic's reset: the search ends on codes 7, 15 and 3 at tt, ss_hot and ff_cold; rows ``amplitude``, ``amplitude_pass`` and ``amplitude_tail_step``.
   * - S9
     - The model took the gates' share from a resting tank (13.8% at tt, 7.1% oscillating), so tt crossed at 4.0 MHz, over 3.9.
     - serious
     - Share from a vtune step on the oscillating tank. Pump current cut by 22%.
     - ``model`` rows ``bandwidth``, ``loop_gain_step``.
   * - L1
     - On the extracted core, band 8 ran above band 7 at tt, because the MSB's switch, doubled for Q at the search band, and its plates' capacitance to the substrate took more than one LSB step from the MSB's weight.
     - blocking
     - Every bank switch scaled with its capacitors (32, 64, 128 and 256 µm), so the off capacitance takes the same share of each bit.
     - ``vco`` bench on the extracted core: rows ``band_overlap`` and ``band_step``, and the fault ``bank_switch_gate_low``, now planted in the schematic and the drawing alike.
   * - L2
     - The drawn tank wiring (about 140 fF on outp and on outn, 165 fF on ct) lowered the top band from 4.63 to 4.29 GHz at tt, and with the larger switches 4.0 GHz at vmid fell on band 0 at ff_cold.
     - serious
     - The fixed capacitor xpad cut from 10.7 to 6.5 µm square (0.23 to 0.09 pF).
     - ``core`` bench of the drawn core's own configuration (row ``core_top_band``), and the ``vco`` bench's band rows on the extracted core.
   * - L3
     - Magic extracts each finger as a device, 381 MOSFETs where the schematic has 50, which would slow every bench that holds the core.
     - minor
     - ``layout/merge_fingers.py`` merges parallel fingers into multi-finger devices and keeps every wiring capacitor; signoff simulates that netlist as the core's extraction after matching it to the schematic.
     - The ``pex`` and ``lvs`` checks of both configurations, and ``tests/test_merge_fingers.py``.
   * - C1
     - CI had no room: the landed tree took 7,131 s and 853 CPU-minutes on 8 cores, and on a slower machine its spec check alone passed 7,200 s.
     - serious
     - A budget for every bench, measured on a clean clone with the CPU profile of each tool's processes. The model's rows and the oscillator's rows spread over short benches, the loop's runs cut at their causes, the detector's settling preset.
     - The profiled clean-clone CI run of 1a4d24a: 5,478 s and 659.5 CPU-minutes (over the 45 minutes and 360 CPU-minutes of the budget, so the item stays open), with its table by bench and corner in the README.
   * - C2
     - The loop's decks ran at trtol 1 because of the co-simulated lock detector, and a spare whole run at ff_cold stood in for a time-step failure whose cause was never found.
     - serious
     - The loop's decks run at xtrtol 5, the largest value that ran every corner's whole run at two reference placements 1 ps apart. The spare run and the separate placement runs are gone, the whole run checks its own first cycle, and two trials predict the band. The causes of the two time-step stops were not found, and they stand in ``signoff/pending``.
     - ``loop`` bench at every corner: steps and CPU minutes in ``doc/notes/loop-xtrtol.md``, with the figures at trtol 1 and at the second placement. ``tests/test_model_agreement.py`` for the band prediction and the first-cycle check.
   * - C3
     - The faults c1_tenth and bank_switch_gate_low reran the longest benches at every corner, 74 CPU-minutes and 1,462 s of wall after the spec check.
     - serious
     - The locked rows are read from short benches: bandwidth and phase_margin from ``model``, the no_slip rows and cold_start from ``plant``, random_jitter and phase_noise from ``noise``, and the band rows alone from ``vco``.
     - The faults' wall time in the profiled clean-clone CI run of 1a4d24a (217 s), each fault caught on its product row.
   * - C4
     - The noise budget's own bench was asked for while the locked random_jitter row read the model bench.
     - serious
     - The locked file reads ``noise.rj_ps``, ``noise.pn_1mhz_dbc``, ``plant.slips_heating``, ``plant.slips_cooling`` and ``plant.lock_time_us``, with the same limits.
     - signoff's lock check in every CI run.
   * - C5
     - Two clean-clone runs of one tree read ss_hot's lock at 16.97 and 18.39 ps, because the preset search stopped anywhere within its 10 mV.
     - serious
     - The secant stops on the frequency, within 1.5 MHz of 4.0 GHz. A 55.5 ns preset run then reads the frequency that the oscillator settles to once vtune has recovered from its start, and corrects the preset by what is left over the oscillator's gain. The whole run stops once before the step, where the reference, the extra pulse, the pump's enable and the detector's reset are placed from its own divider edges and the filter is pulled by the last fraction of a millivolt. The model starts from vctrl's offset at the pump's enable.
     - Two ``loop`` runs at ss_hot whose searches were forced 10 mV apart read lock 14.581 and 14.615 ps and model_agreement 5.78 and 5.71%, in ``doc/notes/loop-preset-secant.md``.
   * - C6
     - The flow bench, niced behind the loop and the amplitude samples, reached its 60-minute time-out in routing, so three rows gave no value.
     - serious
     - The short benches run at normal priority and end early. Only the amplitude samples and the detector on the tank are niced, and each time-out is a hang guard sized from the bench's CPU minutes at CI's load.
     - Every row gave a value in the profiled clean-clone CI run of 1a4d24a.
   * - B4
     - A fault aimed at a row of its own proves only that row: a filter-only AC row never touches the model, and a two-band row misses a stuck bit 0.
     - serious
     - The faults stay on the product's rows, which now run on short benches.
     - In the profiled clean-clone CI run of 1a4d24a the fault c1_tenth failed ``phase_margin`` on the ``model`` bench at every corner (10.8 to 22.4° against 58.5 to 65.6°), and bank_switch_gate_low failed ``band_overlap`` on the ``vco`` bench at every corner (-100% against 631 to 1,095%).
   * - B1
     - The amplitude loop's margin in calibration is judged on a stand-in that takes the typical corner's tail, Rp, detector gain and hold pole at every corner, while the real ss_hot loop crosses near 0.6 MHz.
     - serious
     - Not built. A deck bench receives only vcore and coil_q from the corner, so each corner's own Rp and detector gain need a command bench or corner parameters. It stands in ``signoff/pending``.
     - ``amplitude_loop`` bench rows ``amplitude_loop_margin`` and ``amplitude_handover`` at every corner on the typical stand-in (72.9, 78.2 and 65.5°).
   * - B2
     - The tail filter that the noise repair needs would slow the amplitude loop below the calibration's waits.
     - serious
     - Left to the repair of the oscillator's tail, which gives the loop a calibration state and a tracking state.
     - Not built; it belongs to the repair of the tail's noise.
   * - B3
     - The core start and hand-over waits were fixed at 128 reference cycles each, not sized from what they wait for.
     - serious
     - A switch ties core_bias to fixed_bias while the amplifier is disabled, and a hold keeps the amplifier's first stage at a replica of its output level. The core-start wait is 42 cycles, 1.5 times the slowest measured start (28 cycles to within 2% at ss_hot). The hand-over wait is 100 cycles, above 1.5·(τ·ln 15 + the detector's slew) = 91 and 1.5 times the 62 cycles measured. Each source is written beside its constant. The core still takes 16 to 26 cycles to start at tt and ss_hot, against the 16 asked, and the row stands in ``signoff/pending``.
     - ``amplitude`` bench in every sample: rows ``amplitude_core_start`` and ``amplitude_drift``, with ``amplitude``, ``amplitude_pass`` and ``amplitude_tail_step``; measured settling in ``doc/notes/amplitude-waits.md``.
   * - B5
     - amplitude_tail_step was judged at tt alone, while ss_hot reads the largest step.
     - serious
     - The row is judged in every sample at tt, ss_hot and ff_cold.
     - ``amplitude`` bench row ``amplitude_tail_step`` at every corner.
