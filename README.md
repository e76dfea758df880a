# alktankclock

alktankclock is transistor-level clocking IP for a system on chip: a 4.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130. It takes a 125 MHz reference, divides the oscillator by 32 in the feedback path, and delivers a 2.0 GHz differential CMOS clock from a CML divide-by-2. The IP runs from 1.8 V, and the oscillator core from 1.5 V (a bench supply until the on-chip regulator is placed).

The oscillator's amplitude is held by two-step negative-Gm calibration. A digital search enables switched negative-Gm unit cells in the core until the peak detector's output exceeds its reference, and then hands the core's tail current to a continuous analog amplitude loop. The hand-over is bumpless because the amplifier follows the search's fixed bias while it is disabled.

## Block diagram

```
 ref_in 125 MHz                                                   vcore 1.5 V
   |                                                                  |
   v      up/dn            icp                vctrl       vtune       v
 [pfd] ---------> [charge_pump] -----> [loop_filter] ---------> [varactor]--+--[vco_core]--[coil]
   ^   wide             ^ enable, icp_code      ^ clamp, vmid               |    ^ band<3:0>
   |    | ^ wide_clear                                                      |    ^ gm_en<3:0>
   |    v |                                                                 |    ^ core_bias
   |  [lock detector, SystemVerilog]                            outp/outn <-+    |
   |                                    [peak_detector] <-- outp/outn            |
   |                                      | peak, reference, check               |
   |                                      +--> [comparator] --> logic            |
   |                                      +--> [amplitude_amp] --> core_bias ----+
   |
   +-- fdiv <-- [div16_tspc] <-- [cml_to_cmos] <-- Q --[div2_cml]<-- outp/outn
                          clk_out_p/n <-- [cml_to_cmos] <-- I --'
 [bias]: beta multiplier with start-up; currents to every block, vmid, vbias_var
```

Each block is one hand-written subcircuit in `spice/`. `spice/vco.sp` and `spice/pll.sp` only instantiate leaves. The coil is the only ideal element, a pi model whose loss follows the corner's `coil_q`.

| Cell | Ports | Function |
|---|---|---|
| pfd | ref_in fdiv up upb dn dnb wide wide_clear vdd vss | NAND phase-frequency detector with a set-dominant sticky latch for pulses over 0.5 ns |
| charge_pump | up upb dn dnb vctrl icp_code1 icp_code0 enable ibias vdd vss | current steering with a replica buffer, 160 to 400 µA, off while enable is low |
| loop_filter | vctrl vtune clamp vmid vdd vss | R1 3.9 kΩ, C1 68 pF, C2 0.6 pF, R3 500 Ω, clamp to vmid |
| coil | outp outn ct vss | 1.5 nH differential pi model with centre tap |
| varactor | outp outn vtune vbias_var vss | cap_var_lvt pair, wells on vtune, gates AC-coupled and biased from vbias_var |
| vco_core | outp outn ct core_bias cell_bias fixed_bias gm_en3..0 band3..0 vcore vdd vss | NMOS cross-coupled pair, PMOS tail, four Gm cells, 4-bit MIM bank |
| peak_detector | outp outn ct sel_check peak reference check cmp_ref ibias vdd vss | weak-inversion followers with a tracking replica, 90% check tap |
| comparator | inp inn clk out vdd vss | StrongARM latch with SR latch |
| amplitude_amp | peak reference enable fixed_bias core_bias ibias vdd vss | two-stage amplifier that follows fixed_bias while disabled |
| div2_cml | inp inn i_p i_n q_p q_n ibias vdd vss | master-slave CML divider, AC-coupled clock |
| cml_to_cmos | inp inn outp outn vdd vss | differential amplifier and self-biased inverters |
| div16_tspc | clk fdiv vdd vss | four TSPC toggle stages |
| bias | ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vbias_var vdd vss | beta multiplier with start-up, vmid 0.85 V, vbias_var 1.25 V |

The lock detector (`rtl/lock_detector.sv`) runs on the reference clock and is co-simulated in the loop through d_cosim and Icarus. Its behaviour and ports are described in `doc/lock_detector.md`.

## Results

All figures are from the schematic (no layout is drawn yet) and from transistor-level ngspice runs. They come from the CI run of commit 3cbfa2f (`.ci/run` on a clean clone, which runs `make test` and so `signoff run signoff/alktankclock.toml`) on 2026-12-21. Rows of the specification that need the model, the logic, the layout or the regulator are not measured yet and stand in `signoff/pending`.

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| Phase error magnitude, cycles 90 to 99 (ps) | 2.0 | 13.7 | 24.3 | at most 50 | loop bench, whole loop on transistors |
| Lock detector asserted through cycles 90 to 99 | 1 | 1 | 1 | 1 | loop bench, co-simulated lock detector |
| Whole-IP power in lock (mW) | 17.3 | 15.4 | 18.2 | at most 36 at tt | loop bench |
| Lock-voltage preset minus settled vctrl (mV) | -0.3 | -3.8 | 8.4 | within 10 (bench) | loop bench |
| Lowest band frequency (GHz) | 3.427 | 3.354 | 3.489 | at most 3.9 | vco bench |
| Highest band frequency (GHz) | 4.638 | 4.616 | 4.618 | at least 4.1 | vco bench |
| Smallest band overlap (% of a step) | 633 | 464 | 821 | at least 20 | vco bench |
| Largest band step (MHz) | 70.9 | 85.3 | 57.4 | at most 90 (plan) | vco bench |
| Tuning below vmid, nearest band (MHz) | 204 | 217 | 172 | at least 145 (plan) | vco bench |
| Tuning above vmid, nearest band (MHz) | 225 | 173 | 284 | at least 145 (plan) | vco bench |
| Kvco at vmid, nearest band (MHz/V) | 765 | 774 | 752 | about 500 (plan) | vco bench |
| Detector tracking, -40 to 125 °C (%) | -1.18 to 1.17 | -2.29 to 0.31 | -0.13 to 2.00 | ±2 (plan) | detector bench, missed at ss_hot 125 °C and ff_cold -40 °C |
| Up/down mismatch, 0.45 to 1.25 V (%) | 0.89 | 3.73 | 1.20 | at most 5 (plan) | pump bench |
| vctrl - vmid, clamped, pump disabled (mV) | 2.85 | 2.90 | 2.49 | at most 5 | pump_off bench |
| PFD reset overlap (ps) | 270 | 340 | 226 | at most 200 (own) | pfd bench, missed |
| clk_out_p duty cycle (%) | 48.5 | 50.7 | 47.5 | 45 to 55 (plan) | div_chain bench |
| TSPC highest clock (GHz) | 4.0 | 3.5 | 4.0 | at least 2.5 (plan) | tspc_speed bench |
| Amplitude-loop phase margin (°) | 85.6 | 87.5 | 82.8 | at least 60 (plan) | amplifier bench, linear stand-in for the oscillator |

The loop bench's Gm trials ended on codes 15, 15 and 3 at tt, ss_hot and ff_cold, and on bands 4, 6 and 3. At tt the 100-cycle run took 261,096 time steps on 388 transistors and 7.9 CPU minutes. The whole CI run took 825 s on 8 cores. The CI run of commit 29163e7, which changed only the development configuration, the CI script's printing and documents, gave the same figures in 707 s.

The oscillator's gain at vmid is 752 to 774 MHz/V over the corners, well above the plan's 500 MHz/V, and the varactor's control node is 1.7 to 2.7 pF (vco bench). The loop therefore runs at pump code 1 (240 µA), where the exact ladder gives 3.4 MHz and 61° at tt. With the pump current and R1 following the resistor corner together, as the bias is built to do, the same routine gives 3.4 MHz at ss_hot and 3.3 MHz at ff_cold, before the capacitors' corners are counted. The model's bandwidth and phase-margin rows, not built yet, will judge this at each corner.

![Lock transient](doc/lock_transient.png)

The plot shows the phase error and vctrl of the typical-corner lock run of that CI run against reference cycles, with vctrl sampled at each reference edge. It is generated by `benches/plot_lock.py` from the cycle table that the loop bench writes (`make plot` after `make`).

## Getting started

You need the `signoff` command (the project's sign-off tool), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. On a fresh machine of this kind, run:

    python3 -m pip install -r requirements.txt
    make          # the main job: the whole loop on transistors locking at the typical corner
    make test     # the pytest tests, then signoff run signoff/alktankclock.toml

`make` runs `signoff sim signoff/alktankclock.toml loop --corner tt`. `make test` runs every bench at every corner that a row needs and prints the verdict. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

To rerun one bench while you design, use `signoff sim signoff/alktankclock.toml BENCH --corner tt`. The development runs of the loop, with the oscillator and dividers behavioural from a cut point on, are `make development CUT=vco` (or `div2`, `buffer`, `div16`), which runs `benches/development.toml`. They are not signed off.

## The loop bench

`benches/loop.py` first finds the calibration state with 12 ns runs of the whole deck with the pump off and the filter preset: the smallest Gm code that gives at least 800 mV differential peak with a 2.8 mA core (the Gm search's rule), the band nearest 4.0 GHz at vmid, and the lock voltage by a secant search on the vtune measured in each run. C1, vctrl and vtune are preset to that voltage, and the varactor's gates to the level that keeps their mean at rest once the tank swings. A 40 ns run then finds the divider's edges, the reference is placed 1 ns ahead of them, and one extra reference pulse before the pump starts sets the PFD's pairing. The bench prints how far the preset was from the vctrl that the loop settles to (`preset_offset_mv`). The whole deck runs for 100 reference cycles with the pump enabled, and the bench prints the largest phase error over cycles 90 to 99, whether the lock detector was asserted through those cycles, and the power from the 1.8 V supply over the same cycles. The core's supply is counted at 1.8 V, because the regulator will draw it from there.

In this run the amplitude amplifier is held at its hand-over state (enable low), so the core runs at the search's 2.8 mA with the preset cells. Its closed loop settles over about 1 µs and is the amplitude bench's, which is not built yet.

## Open items

Every row, cell and fault not yet met or built stands in `signoff/pending` with its reason, and CI prints that list before it runs the tests. The next steps are the logic's searches, sequencer and registers, the phase-domain model with its corner fits, the drawn core, the regulator and the logic's flow.

## References

- S. W. Kim, J.-S. Park, Y. G. Pu, J. Hur, K.-Y. Lee, "Design of a Low-Power, Wide-Tuning-Range Voltage-Controlled Oscillator with a Two-Step Automatic Transconductance Calibration" (in Korean), Section II for the switched negative-Gm cells, the digital search, the peak detector and the amplitude amplifier.
- S.-M. Moon, B.-S. Kim, J.-H. Joo, M.-Q. Lee, "A SiGe HBT Quadrature Voltage-Controlled Oscillator Using Active Superharmonic Coupling" (in Korean), Section 2, for the quadrature outputs that are later work.
