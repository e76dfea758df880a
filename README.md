# alktankclock

alktankclock is transistor-level clocking IP for a system on chip: a 4.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130. It takes a 125 MHz reference, divides the oscillator by 32 in the feedback path, and delivers a 2.0 GHz differential CMOS clock from a CML divide-by-2. The IP runs from 1.8 V, and the oscillator core from 1.5 V (a bench supply until the on-chip regulator is placed).

The oscillator's amplitude is held by two-step negative-Gm calibration. A digital search enables switched negative-Gm unit cells in the core until the peak detector's output exceeds its reference, and then hands the core's tail current to a continuous analog amplitude loop. The hand-over is bumpless because the amplifier follows the search's fixed bias while it is disabled.

## Block diagram

```
 ref_in 125 MHz                                                   vcore 1.5 V
   |                                                                  |
   v      up/dn            icp                vctrl       vtune       v
 [pfd] ---------> [charge_pump] -----> [loop_filter] ---------> [varactor]--+--[vco_core]--[coil]
   ^   wide             ^ cp_enable, icp_code   ^ clamp, vmid_clamp  ^ precharge   ^ band<3:0>
   |    | ^ wide_clear                                                      |    ^ gm_en<3:0>
   |    v |                                                                 |    ^ core_bias
   |  [pll_ctrl: sequencer, gm_search, band_search + lock detector, registers]   |
   |        ^ cmp_out        controls to every block ->         outp/outn <-+    |
   |        |                           [peak_detector] <-- outp/outn            |
   |        |                             | peak, reference, check               |
   |        +-------- [comparator] <------+                                      |
   |                                      +--> [amplitude_amp] --> core_bias ----+
   |
   +-- fdiv <-- [div16_tspc] <-- [cml_to_cmos] <-- Q --[div2_cml]<-- outp/outn
                          clk_out_p/n <-- [cml_to_cmos] <-- I --'
 [bias]: bandgap with start-up and reference good; vmid, vmid_clamp, vbias_var, vset, vref;
         beta multiplier for the block currents; the pump current from vmid over res_high_po
```

Each block is one hand-written subcircuit in `spice/`. `spice/vco.sp` and `spice/pll.sp` only instantiate leaves. The coil is the only ideal element, a pi model whose loss follows the corner's `coil_q`.

| Cell | Ports | Function |
|---|---|---|
| pfd | ref_in fdiv up upb dn dnb wide wide_clear vdd vss | NAND phase-frequency detector with a set-dominant sticky latch for pulses over 0.5 ns, reset overlap near 135 ps at tt |
| charge_pump | up upb dn dnb vctrl icp_code1 icp_code0 enable ibias vdd vss | current steering with a replica buffer, 160 to 400 µA (code 1, 240 µA, in use), output opened while enable is low |
| loop_filter | vctrl vtune clamp vmid vdd vss | R1 3.9 kΩ, C1 68 pF, C2 0.6 pF, R3 500 Ω, clamp to the buffered vmid |
| coil | outp outn ct vss | 1.5 nH differential pi model with centre tap |
| varactor | outp outn vtune vbias_var precharge vdd vss | cap_var_lvt pair, wells on vtune, gates AC-coupled and biased from vbias_var through 0.5 MΩ, precharged while the core is off |
| vco_core | outp outn ct core_bias cell_bias fixed_bias gm_en3..0 band3..0 vcore vdd vss | NMOS cross-coupled pair, PMOS tail (2.8 mA during the search), four 0.6 mA Gm cells, 4-bit MIM bank |
| peak_detector | outp outn ct sel_check vset peak reference check cmp_ref ibias vdd vss | crest followers against a trough hold node, so it reads the differential amplitude; tracking replicas; set value 2·vset, 90% check tap |
| comparator | inp inn clk out vdd vss | StrongARM latch with SR latch |
| amplitude_amp | peak reference enable fixed_bias core_bias ibias vdd vss | two-stage amplifier that follows fixed_bias while disabled |
| div2_cml | inp inn i_p i_n q_p q_n ibias vdd vss | master-slave CML divider, AC-coupled clock |
| cml_to_cmos | inp inn outp outn vdd vss | differential amplifier and self-biased inverters |
| div16_tspc | clk fdiv vdd vss | four TSPC toggle stages |
| bias | ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref ref_good core_enable vdd vss | bandgap on the kit's PNP with start-up and a reference-good comparator; vmid 0.85 V, vbias_var vmid + 0.3 V, vset 0.4 V and vref 0.75 V, each filtered by two poles near 100 kHz; vmid_clamp from its own buffer; the core and cell sinks off while core_enable is low |

The calibration logic (`rtl/`) is synthesisable SystemVerilog on the reference clock: `pll_ctrl` with its `sequencer`, `gm_search`, `band_search` (which holds `lock_detector`) and `registers`. The calibration sequence, the ports and the registers are in `doc/logic.md`, and the lock detector in `doc/lock_detector.md`. In the transistor loop bench the lock detector alone is co-simulated through d_cosim and Icarus. The amplitude bench co-simulates `pll_ctrl` from its reset.

## Results

Every figure below is from the schematic (no layout is drawn yet), with transistor-level ngspice runs or with the phase-domain model where the Source column says so. They come from a run of `.ci/run` on a clean clone of commit b741972 (which runs `make test` and so `signoff run signoff/alktankclock.toml`) on 2026-12-22. Its spec check passed 65 of 70 items in 1,894 s on 8 cores. Four of the others were the rows in `signoff/pending`, and the fifth was the pending row of the amplitude, which that run met at every corner and sample, so the row was removed afterwards (7344ce7). Its fault check caught c1_tenth (phase_margin) and gm_search_early (logic_bench). The patch of bias_string_mirror_short no longer applied to the bias block, and under bank_switch_gate_low the vco bench stopped at ss_hot on its gate-settling limit instead of judging band_overlap, so the patch was regenerated and the vco bench allows six settling runs in place of four (see the vco bench note). The whole run took about 2,680 s on 8 cores, part of it with other runs on the machine. Rows of the specification that need the regulator, the layout or the logic's flow are not measured and stand in `signoff/pending`.

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| Phase error magnitude, cycles 90 to 99 (ps) | 2.5 | 23.5 | 9.3 | at most 50 | loop bench, whole loop on transistors |
| Lock detector asserted through cycles 90 to 99 | 1 | 1 | 1 | 1 | loop bench, co-simulated lock detector |
| Model against transistors, 1 ns step (% of the step) | 4.9 | 7.2 | 13.8 | at most 20 | loop bench, model and transistors |
| Whole-IP power in lock (mW) | 18.0 | | | at most 36 at tt | loop bench |
| Lock-voltage preset minus settled vctrl (mV) | 3.3 | 9.9 | -3.1 | within 10 (plan) | loop bench |
| Bandwidth, open-loop unity gain (MHz) | 3.54 | 3.02 | 3.46 | 2.1 to 3.9 | model, blocks measured at the corner |
| Phase margin (°) | 61.4 | 65.4 | 58.6 | at least 50 | model |
| Slips, 2 °C/ms heating and cooling ramps | 0, 0 | 0, 0 | 0, 0 | 0 | model, 10.3 million cycles each way |
| Random jitter, 10 kHz to 40 MHz (ps rms) | 0.66 | | | at most 1.5 at tt | model, estimate from .noise and impulse sensitivity |
| Oscillator phase noise at 1 MHz (dBc/Hz) | -94.1 | | | at most -110 (stretch), missed | model, estimate |
| Cold start to lock (µs) | 34.8 | 34.6 | 34.8 | at most 40 (stretch) | model with the logic in cocotb |
| Reference spur (dBc) | -71.5 | -77.2 | -62.8 | at most -40 | spur bench: PFD, pump, filter, varactor, coil and bias on transistors with Kvco measured, but the core's centre tap held by a 20 Ω resistor to an ideal 0.7 V source in place of vco_core (listed in `signoff/pending`) |
| Amplitude after both calibrations, against 800 mV (%) | 1.04 | 0.09 | 1.27 | ±10 | amplitude bench from the logic's reset, transistors, no mismatch |
| The same over 5 mismatch samples (%) | -4.8 to 9.4 | -5.9 to 8.1 | -4.7 to 9.4 | ±10 | amplitude bench, fixed seeds |
| Pass test on the check tap, every sample | 1 | 1 | 1 | 1 | amplitude bench |
| Gm code at the end of the search | 7 | 15 | 3 | | amplitude bench |
| Core current after the amplitude loop (mA) | 2.63 | 3.14 | 2.44 | 1.5 to 4.5 (plan) | amplitude bench |
| Tail step at the hand-over (µA) | 6.2 | 12.3 | -3.3 | ±100 (own) | amplitude bench |
| Lowest and highest band frequency (GHz) | 3.353, 4.525 | 3.316, 4.538 | 3.389, 4.497 | at most 3.9, at least 4.1 | vco bench, real bias and loads |
| Smallest band overlap (% of a step) | 782 | 556 | 1023 | at least 20 | vco bench |
| Largest band step (MHz) | 64.7 | 78.9 | 50.7 | at most 90 (plan) | vco bench |
| Tuning below and above vmid, nearest band (MHz) | 242, 265 | 269, 169 | 177, 388 | at least 145 each (plan) | vco bench |
| Kvco and C3 at the lock point (MHz/V, pF) | 875, 2.08 | 677, 1.52 | 1005, 2.59 | | vco bench, gates settled |
| Gm search at band 8, cells on | 3 | 4 | 1 | 1 to 3 at tt, a spare at ff_cold | vco bench, the search's rule |
| Detector tracking, sine and tank, -40 to 125 °C (%) | 0.47 to 0.54, -0.14 to 0.10 | 0.02 to 0.11, -1.11 to -0.87 | 0.95 to 1.00, 0.82 to 1.05 | ±2 (plan) | detector and detector_tank benches |
| Bias outputs over vdd 1.71 to 1.89 V (%) | 0.19 | 0.20 | 0.20 | ±1 (plan) | bias bench |
| Bias rejection of 1 MHz ripple (dB) | 43.1 | 43.7 | 42.4 | at least 30 (plan) | bias bench |
| PFD reset overlap (ps) | 136 | 173 | 96 | at most 200 (own) | pfd bench |
| Up/down mismatch at code 1, 0.45 to 1.25 V (%) | 1.12 | 3.34 | 0.75 | at most 5 (plan) | pump bench, current from the bias block |
| vctrl - vmid, clamped from 0.2 V, pump disabled (mV) | 0.46 | 1.03 | 0.36 | at most 5 | pump_off bench |
| clk_out_p duty cycle (%) | 48.5 | 50.7 | 47.5 | 45 to 55 (plan) | div_chain bench |
| Logic bench failures and cases | 0, 9 | | | 0, at least 6 | cocotb around the model |
| Unknown output bits after reset | 0 | | | 0 | Icarus reset test |

The loop's 100-cycle run at tt took 295,977 time steps on 488 transistors and 7.9 CPU minutes. The amplitude bench takes about 575,000 steps on 252 transistors and 5.5 to 6.9 CPU minutes a run, 15 runs with mismatch and 3 without. The model bench takes 3.6 to 7.0 CPU minutes a corner, and each 10.3-million-cycle temperature ramp 7 to 9 s on one core. The mismatch spread of the amplitude (up to 9.4%) leaves little of the 10% window.

The oscillator's gain at the lock point is 677 to 1005 MHz/V over the corners, well above the plan's 500 MHz/V, because the varactor was enlarged by a fifth and its gates biased 0.3 V above vmid for the tuning rows. Icp·R1 is held by the reference, and the model puts the bandwidth at 3.0 to 3.5 MHz at pump code 1. The largest share of the random-jitter estimate is the bias block's noise that the core's tail mirrors onto the tank's common mode (0.57 ps of 0.66 ps), and it also sets the oscillator's phase noise at 1 MHz, which misses the stretch row by 16 dB. The sinks' gate is filtered at 160 kHz, which brought the estimate down from 1.73 ps. The noise budget and its figures by source are in `doc/notes/noise-budget.md`.

![Lock transient](doc/lock_transient.png)

The plot shows the phase error and vctrl of the typical-corner lock run against reference cycles, from a run of `.ci/run` on commit a07b064, whose loop figures the run of b741972 repeated exactly, with vctrl sampled at each reference edge. It is generated by `benches/plot_lock.py` from the cycle table that the loop bench writes (`make plot` after `make`).

![Phase noise by source](doc/phase_noise.png)

The plot shows the estimated phase noise at the oscillator by source at tt, closed loop, with the free-running oscillator dashed, from the model bench's noise budget in a run of `.ci/run` on commit a07b064, whose figures the run of b741972 repeated (an estimate from .noise and impulse sensitivity, schematic). It is generated by `benches/plot_phase_noise.py` from that run's `noise_spectra.csv` (`make noise-plot`).

## Getting started

You need the `signoff` command (the project's sign-off tool), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen and KLayout (which signoff runs for the drawn core's checks), the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. On a fresh machine of this kind, run:

    python3 -m pip install -r requirements.txt
    make          # the main job: the whole loop on transistors locking at the typical corner
    make test     # the pytest tests, the drawn core's layout, then signoff run on each configuration in signoff/

`make` builds the drawn core (`make layout`) and runs `signoff sim signoff/alktankclock.toml loop --corner tt`. `make test` runs every bench at every corner that a row needs and prints the verdict. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

To rerun one bench while you design, use `signoff sim signoff/alktankclock.toml BENCH --corner tt`. The development runs of the loop, with the oscillator and dividers behavioural from a cut point on, are `make development CUT=vco` (or `div2`, `buffer`, `div16`), which runs `benches/development.toml`. They are not signed off.

`make crossings` runs each block's shortest bench at the four corner crossings outside CI (`benches/crossings.toml`), and `python3 benches/crossings_report.py VALUES_CSV doc/crossings.md` writes the record from that run's `values.csv`. `make noise-plot` redraws the phase-noise plot from a typical-corner model run, `make tuning-plot` the tuning curves from a typical-corner vco run, and `make layout-plot` the picture of the drawn core.

## The drawn core

vco_core is the one drawn block. `layout/vco_core.py` draws it with gdstk, and `make layout` writes `build/gds/vco_core.gds`, extracts it with Magic through `signoff extract` (capacitance only, `layout/extract.toml`), and merges the extraction's parallel fingers into multi-finger devices with `layout/merge_fingers.py`. The cell is 79.6 by 134.1 µm (10,678 µm²).

![vco_core layout](doc/vco_core_layout.png)

The picture is drawn from the GDS by `layout/plot_layout.py` (`make layout-plot`). The coil's ports (outp, outn, ct) are at the top edge, and outp and outn run down the cell on 4 µm met5 spines over the bank. The cross-coupled pair is a common-centroid array (ABBABAAB) with a shorted dummy at each end, gates strapped top and bottom, inside its own substrate guard ring. The four Gm cells sit two on each side of the tank's axis, the right pair drawn as the mirror of the left. The bank is built from 5.6 µm unit MIM capacitors in groups of 1, 2, 4 and 8 a side, mirrored about the axis, with each bit's switch, bias resistors and inverter on the axis. The PMOS tails, replicas and switches share an n-well on vcore, and each inverter has a small well on vdd. vss is the only net that taps the substrate.

The drawn core has its own configuration, `signoff/vco_core.toml` (kind analog, with its locked limits). It requires zero errors from Magic's full rules and the kit's KLayout deck, and an LVS match from netgen (62 devices and 17 ports). Its one row, core_top_band, comes from the `core` bench: band 0, the coil's pi model and the varactor with its wells at 1.25 V, every Gm cell on and the tails fed from ideal 28 and 60 µA replica sinks. Its fault, `missing_contact`, leaves out the via from xpad's bottom plate to outn and must fail LVS.

The extraction adds 141 fF of wiring on outp, 140 fF on outn and 165 fF on ct (1,160 fF in all). Magic gives each finger its own device, 381 MOSFETs where the schematic has 50. The merged netlist keeps every wiring capacitor and the junction areas that Magic assigned, and ngspice runs the core bench at tt on it in 1.3 s of CPU against 11.1 s on Magic's netlist, with the frequency within 0.04% (4.6090 against 4.6071 GHz). signoff checks it against the schematic and simulates it as the core's extraction in every bench of `signoff/alktankclock.toml` that holds the core: loop, model, spur, vco, amplitude and detector_tank.

## The loop bench

`benches/loop.py` first finds the calibration state with 12 ns runs of the whole deck with the pump off and the filter preset: the smallest Gm code that gives at least 800 mV differential peak with the 2.8 mA search core (the Gm search's rule), the band nearest 4.0 GHz at vmid, and the lock voltage by a secant search on the vtune measured in each run. C1, vctrl and vtune are preset to that voltage, and the varactor's gates to the level that keeps their mean at rest once the tank swings. The deck starts from the bias block's own operating point, which the whole deck does not find from the default guess at ff_cold. A 100 ns run finds the divider's edges, and the loop deck's own first cycle is rerun (up to three times) until the reference leads the first divider edge by the 1 ns step. The bench fails when the first cycle's error is not within 10% of the step, and prints it (`first_error_ps`). One extra reference pulse before the pump starts sets the PFD's pairing, and the pump starts 80 ns into the run, after vtune has recovered from the oscillation's start.

The whole deck then runs for 100 reference cycles with the pump enabled. The bench prints the largest phase error over cycles 90 to 99, whether the lock detector was asserted through those cycles, and the power from the 1.8 V supply over the same cycles (the core's supply is counted at 1.8 V, because the regulator will draw it from there). It then measures the blocks at the corner as the model bench does, runs the model on the same 1 ns step, and prints the largest difference of the model's phase error from the transistors' as a share of the step (`model_error_pct`).

In this run the amplitude amplifier is held at its hand-over state (enable low), so the core runs at the search's 2.8 mA with the preset cells. The amplitude loop is closed in the `amplitude` bench.

## The model, the noise budget and the logic bench

The phase-domain model (`model/`, described in `doc/model.md`) steps the loop once per reference cycle with numba. `benches/model.py` measures the blocks at the corner through the corner's netlists (the oscillator over band, vtune and -40, 27 and 125 °C, the varactor node's impedance, the pump's currents and the PFD's overlap, the dividers' delay), then prints the linearised loop's bandwidth and phase margin, the slips of the two 2 °C/ms temperature ramps and the cold start's lock time. The cold start closes `pll_ctrl` around the model's plant in cocotb and Icarus. At tt it also runs the noise budget (`model/noise.py`, described in `doc/notes/noise-budget.md`), which gives the random jitter and the oscillator's phase noise as estimates from .noise and impulse sensitivity.

The logic bench (`benches/logic.py`) closes `pll_ctrl` around the same plant with the typical parameter set in `tests/cases/model_tt.json`, which `benches/model.py --write-case` generates at tt. Its nine cases are listed in `doc/logic.md`.

## Open items

Every row, cell and fault not yet met or built stands in `signoff/pending` with its reason, and CI prints that list before it runs the tests. The next steps are the drawn core with its layout fault, the regulator and its ripple row, and the logic's OpenROAD flow.

## References

- S. W. Kim, J.-S. Park, Y. G. Pu, J. Hur, K.-Y. Lee, "Design of a Low-Power, Wide-Tuning-Range Voltage-Controlled Oscillator with a Two-Step Automatic Transconductance Calibration" (in Korean), Section II for the switched negative-Gm cells, the digital search, the peak detector and the amplitude amplifier.
- S.-M. Moon, B.-S. Kim, J.-H. Joo, M.-Q. Lee, "A SiGe HBT Quadrature Voltage-Controlled Oscillator Using Active Superharmonic Coupling" (in Korean), Section 2, for the quadrature outputs that are later work.
