# alktankclock

alktankclock is transistor-level clocking IP for a system on chip: a 4.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130. It takes a 125 MHz reference, divides the oscillator by 32 in the feedback path, and delivers a 2.0 GHz differential CMOS clock from a CML divide-by-2. The IP runs from 1.8 V, and the oscillator core from 1.5 V, which an on-chip PMOS-pass regulator makes from the bias block's reference.

The oscillator's amplitude is held by two-step negative-Gm calibration. A digital search enables switched negative-Gm unit cells in the core until the peak detector's output exceeds its reference, and then hands the core's tail current to a continuous analog amplitude loop. The hand-over is bumpless because the amplifier follows the search's fixed bias while it is disabled.

## Block diagram

```
 ref_in 125 MHz                                         vdd --> [ldo] --> vcore 1.5 V
   |                                                         vref --^         |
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
| ldo | vdd vcore vref vss | PMOS-pass regulator, 2·vref trimmed for the amplifier's offset, 200 pF MIM output capacitor behind 100 Ω for the loop's zero, 0.2 mA quiescent |
| bias | ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref ref_good core_enable vdd vss | bandgap on the kit's PNP with start-up and a reference-good comparator; vmid 0.85 V, vbias_var vmid + 0.3 V, vset 0.4 V and vref 0.75 V, each filtered by two poles near 100 kHz; vmid_clamp from its own buffer; the core and cell sinks off while core_enable is low |

The calibration logic (`rtl/`) is synthesisable SystemVerilog on the reference clock: `pll_ctrl` with its `sequencer`, `gm_search`, `band_search` (which holds `lock_detector`) and `registers`. The calibration sequence, the ports and the registers are in `doc/logic.md`, and the lock detector in `doc/lock_detector.md`. In the transistor loop bench the lock detector alone is co-simulated through d_cosim and Icarus. The amplitude bench co-simulates `pll_ctrl` from its reset.

## Results

Every oscillator figure below comes from the drawn core's extraction (merged-finger netlist, wiring capacitance from Magic), with every other block on its schematic; model figures are the phase-domain model's, fitted from those benches. Each figure names its run. The loop and amplitude figures come from the tree that placed the regulator in front of the core (533a7dd and the two commits after it, which change only the loop bench's spare run at ff_cold and a race between two threads of the spur bench). The other block figures come from the run of `.ci/run` on a clean clone of commit 03a04d3 on 2026-12-23, on this machine's 8 cores, whose benches the regulator does not reach. That run passed in 6,790 s: the IP's configuration gave SIGNOFF OPEN, with every failing item on the pending list (then the regulator's and the flow's rows), and the drawn core's own configuration gave SIGNOFF PASS (drc, lvs, core_top_band and the missing_contact fault) on one core beside it.

The clean-clone CI run of 4d0de5a, the last commit that changes a circuit, a bench or the configuration, was started at 08:26 on 2026-12-23 and was stopped 46 minutes in, with its loop runs still going, when the shell that had started it was restarted. No figure here comes from it, and no whole CI run has been made on the tree with the regulator.

- The amplitude amplifier was redesigned for a low input offset (`doc/notes/amplitude-amplifier-offset.md`). Its settled offset fell from -30 to +85 mV over the tt samples to -6.2 to +4.5 mV, and all fifteen amplitude samples now lie within -5.3 to +8.4% of the set value, so the amplitude row is met. The third sample had settled 19.5 to 20.7% high at every corner with the earlier amplifier (`doc/notes/amplitude-sample-three.md`). What is left of the spread is the peak detector's.
- The model's tank fit gained a quadratic term in vtune for the drawn core's bend at -40 °C, and its check is back at 0.2% of frequency (`doc/notes/model-tank-fit-extracted.md`). The logic bench's parameter set was regenerated from the extracted core at tt.
- CI's wall time was cut without easing a check (`doc/notes/ci-wall-time.md`): the amplitude runs end at the logic's `finished`, with no bias wait and with the output buffers' input gates in place of the buffers; the loop bench measures its model blocks beside its runs and starts its 100-cycle run beside the check of its first cycle; and the model measures its three temperatures side by side. CI on the landing of 03c317c passed in 7,039 s, the clean-clone run of 03a04d3 in 6,790 s and the landing of 0cf857d in 6,948 s, under the 120-minute limit and far over the 30-minute aim. Since the regulator, `make signoff` hands out every run at once with the loop's at normal priority and the other command benches niced, so that the loop's runs, last in the rows' order, start at once.

The oscillator's rows moved with the drawing: the top of the range fell by about 7% on the first extraction, so the fixed capacitor was cut (see the drawn core's section and `doc/notes/`), after which the bands span 3.38 to 4.57 GHz against 3.32 to 4.54 GHz on the schematic.

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| Phase error magnitude, cycles 90 to 99 (ps) | 5.8 | 16.0 | 10.0 | at most 50 | loop bench, whole loop on transistors with the regulator, extracted core; tt and ss_hot from the clean-clone CI run of 533a7dd, ff_cold from a hand run of the same tree (`signoff sim ... loop`) |
| Lock detector asserted through cycles 90 to 99 | 1 | 1 | 1 | 1 | loop bench, co-simulated lock detector |
| Model against transistors, 1 ns step (% of the step) | 7.7 | 8.7 | 12.3 | at most 20 | loop bench, model and transistors, the model's blocks on the regulator's output; runs as above |
| Whole-IP power in lock (mW) | 17.3 | 16.5 | 18.4 | at most 36 at tt | loop bench, all from vdd with the regulator; runs as above. The logic adds 3.71 mW by the flow's estimate |
| Lock-voltage preset minus settled vctrl (mV) | -2.0 | 4.7 | -6.1 | within 10 (plan) | loop bench; runs as above |
| vcore in lock (V) | 1.512 | 1.504 | 1.510 | | loop bench; runs as above |
| Bandwidth, open-loop unity gain (MHz) | 3.75 | 2.95 | 3.29 | 2.1 to 3.9 | model, blocks measured at the corner |
| Phase margin (°) | 60.2 | 65.4 | 58.6 | at least 50 | model |
| Slips, 2 °C/ms heating and cooling ramps | 0, 0 | 0, 0 | 0, 0 | 0 | model, 10.3 million cycles each way |
| Random jitter, 10 kHz to 40 MHz (ps rms) | 0.42 | | | at most 1.5 at tt | model, estimate |
| Oscillator phase noise at 1 MHz (dBc/Hz) | -99.9 | | | at most -110 (stretch) | model, estimate |
| Cold start to lock (µs) | 34.8 | 35.0 | 34.7 | at most 40 (stretch) | model with the logic in cocotb |
| Reference spur (dBc) | -67.7 | -76.2 | -63.7 | at most -40 | spur bench, with the ideal stand-in for the core's centre tap listed in `signoff/pending` |
| Amplitude after both calibrations, no mismatch (%) | 1.29 | 0.25 | 1.40 | ±10 | amplitude bench with the regulator, one run a corner without mismatch (`--samples 0`) on the tree of 533a7dd before its commit |
| Tail step at the hand-over, no mismatch (µA) | 13.4 | 39.2 | 22.7 | ±100 (own) | the same runs |
| The same over 5 mismatch samples (%) | -4.2 to 8.2 | -5.3 to 7.0 | -4.0 to 8.4 | ±10 | amplitude bench, fixed seeds, run of 03a04d3, before the regulator |
| The same with the regulator (%) | -1.3 to 7.8 | -2.5 to 6.7 | -1.0 to 8.1 | ±10 | amplitude bench, fixed seeds, `signoff sim ... amplitude` at the three corners on the tree of 314b59f; the pass test was set in all 15 samples |
| Tail step at the hand-over with the regulator (µA) | 11.4 to 27.6 | 30.8 to 42.4 | 16.4 to 22.6 | ±100 (own) | the same run |
| Pass test on the check tap, every sample | 1 | 1 | 1 | 1 | amplitude bench |
| Gm code at the end of the search, samples 1 to 5 | 15, 15, 15, 7, 3 | 15 each | 3, 3, 7, 1, 1 | | amplitude bench |
| Core current after the amplitude loop (mA) | 1.93 to 3.21 | 2.94 to 3.54 | 2.05 to 3.06 | 1.5 to 4.5 (plan) | amplitude bench, samples |
| Tail step at the hand-over (µA) | 8.9 to 20.4 | 3.6 to 7.9 | 17.6 to 33.4 | ±100 (own) | amplitude bench, samples, run of 03a04d3, before the regulator |
| Lowest and highest band frequency (GHz) | 3.409, 4.533 | 3.384, 4.565 | 3.439, 4.455 | at most 3.9, at least 4.1 | vco bench, real bias and loads |
| Smallest band overlap (% of a step) | 886 | 638 | 1127 | at least 20 | vco bench |
| Largest band step (MHz) | 52.3 | 65.0 | 40.3 | at most 90 (plan) | vco bench |
| Tuning below and above vmid, nearest band (MHz) | 246, 283 | 270, 167 | 177, 378 | at least 145 each (plan) | vco bench |
| Kvco and C3 at the lock point (MHz/V, pF) | 964, 2.20 | 683, 1.58 | 962, 2.58 | | vco bench, C3 from the varactor on the bias block |
| Gm search at band 8, cells on | 2 | 4 | 1 | 1 to 3 at tt, a spare at ff_cold | vco bench, the search's rule |
| Detector tracking, sine and tank, -40 to 125 °C (%) | 0.47 to 0.54, 0.27 to 0.73 | 0.02 to 0.11, -0.63 to -0.19 | 0.95 to 1.00, 1.18 to 1.47 | ±2 (plan) | detector and detector_tank benches |
| Bias outputs over vdd 1.71 to 1.89 V (%) | 0.19 | 0.20 | 0.20 | ±1 (plan) | bias bench |
| Bias rejection of 1 MHz ripple (dB) | 43.1 | 43.7 | 42.4 | at least 30 (plan) | bias bench |
| PFD reset overlap (ps) | 136 | 173 | 96 | at most 200 (own) | pfd bench |
| Up/down mismatch at code 1, 0.45 to 1.25 V (%) | 1.12 | 3.34 | 0.75 | at most 5 (plan) | pump bench, current from the bias block |
| vctrl - vmid, clamped from 0.2 V, pump disabled (mV) | 0.46 | 1.03 | 0.36 | at most 5 | pump_off bench |
| clk_out_p duty cycle (%) | 48.5 | 50.7 | 47.5 | 45 to 55 (plan) | div_chain bench |
| Logic bench failures and cases | 0, 9 | | | 0, at least 6 | cocotb around the model |
| Unknown output bits after reset | 0 | | | 0 | Icarus reset test |
With the regulator, the loop's 100-cycle run took 276,431 steps on 500 transistors and 39.2 minutes of wall time at tt and 246,282 steps and 31.2 minutes at ss_hot in the CI run of 533a7dd, and 314,195 steps and 53.8 minutes at ff_cold in the hand run, about as many steps as without it (279,284, 245,598 and 316,090 in the run of 03a04d3). In that CI run the 100-cycle run at ff_cold stopped at 754 ns on a time step too small in the bandgap's PNP, where the hand run, whose reference was 25 fs away, had ended; the bench now keeps a spare run beside it there (`doc/notes/loop-ff_cold-time-step.md`). An amplitude sample took 11.9 to 15.0 CPU minutes with the regulator, against 10.9 to 12.5 before.

The oscillator's gain at the lock point is 691 to 993 MHz/V over the corners on the extracted core, well above the plan's 500 MHz/V, because the varactor was enlarged by a fifth and its gates biased 0.3 V above vmid for the tuning rows. Icp·R1 is held by the reference, and the model puts the bandwidth at 2.9 to 3.3 MHz at pump code 1 at ss_hot and ff_cold. The largest share of the random-jitter estimate is the bias block's noise that the core's tail mirrors onto the tank's common mode, and it also sets the oscillator's phase noise at 1 MHz, which misses the stretch row by 10 dB. The sinks' gate is filtered at 160 kHz, which brought the estimate down from 1.73 ps. The noise budget and its figures by source are in `doc/notes/noise-budget.md`.

![Lock transient](doc/lock_transient.png)

The plot shows the phase error and vctrl of the typical-corner lock run on the extracted core, with the regulator feeding it, against reference cycles, with vctrl sampled at each reference edge, from the loop bench's cycle table in the clean-clone CI run of 533a7dd. It is generated by `benches/plot_lock.py` from the cycle table that the loop bench writes (`make plot` after `make`, or `make plots RUN=SPEC_FOLDER` for every plot from one run).

![Tuning curves](doc/tuning_curves.png)

The plot shows the frequency of every band at vtune 0.45 V, vmid and 1.25 V on the extracted core at tt, with the real bias and loads, from the vco bench's `tuning.csv` in the clean-clone run of 428f455. It is generated by `benches/plot_tuning.py` (`make tuning-plot`).

![Phase noise by source](doc/phase_noise.png)

The plot shows the estimated phase noise at the oscillator by source at tt, closed loop, with the free-running oscillator dashed, from the noise budget of the model bench at tt in the clean-clone run of 428f455 (an estimate from .noise and impulse sensitivity, on the extracted core). It is generated by `benches/plot_phase_noise.py` from that run's `noise_spectra.csv` (`make noise-plot`).

## Getting started

You need the `signoff` command (the project's sign-off tool), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen and KLayout (which signoff runs for the drawn core's checks), the SKY130 PDK under `$PDK_ROOT`, OpenROAD's stock flow under `$FLOW_HOME` with Yosys and OpenROAD, and Python 3 with the packages in `requirements.txt`. On a fresh machine of this kind, run:

    python3 -m pip install -r requirements.txt
    make          # the main job: the whole loop on transistors locking at the typical corner
    make test     # the pytest tests, the drawn core's layout, then signoff run on each configuration in signoff/

`make` builds the drawn core (`make layout`) and runs `signoff sim signoff/alktankclock.toml loop --corner tt`. `make test` runs every bench at every corner that a row needs and prints the verdict; it runs the drawn core's configuration on one core beside the IP's. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

To rerun one bench while you design, use `signoff sim signoff/alktankclock.toml BENCH --corner tt`. The development runs of the loop, with the oscillator and dividers behavioural from a cut point on, are `make development CUT=vco` (or `div2`, `buffer`, `div16`), which runs `benches/development.toml`. They are not signed off.

`make flow` runs the logic's OpenROAD flow into `build/flow`. `make plots RUN=SPEC_FOLDER` redraws every plot of the datasheet from one whole run's spec folder, and `make datasheet RUN=SPEC_FOLDER RUN_NAME="..."` regenerates the datasheet's table of rows from it (`doc/datasheet.md`).

`make crossings` runs each block's shortest bench at the four corner crossings outside CI (`benches/crossings.toml`), and `python3 benches/crossings_report.py VALUES_CSV doc/crossings.md` writes the record from that run's `values.csv`. `make noise-plot` redraws the phase-noise plot from a typical-corner model run, `make tuning-plot` the tuning curves from a typical-corner vco run, and `make layout-plot` the picture of the drawn core.

## The drawn core

vco_core is the one drawn block. `layout/vco_core.py` draws it with gdstk, and `make layout` writes `build/gds/vco_core.gds`, extracts it with Magic through `signoff extract` (capacitance only, `layout/extract.toml`), and merges the extraction's parallel fingers into multi-finger devices with `layout/merge_fingers.py`. The cell is 79.6 by 134.1 µm (10,678 µm²).

![vco_core layout](doc/vco_core_layout.png)

The picture is drawn from the GDS of 22d61c4 by `layout/plot_layout.py` (`make layout-plot`). The coil's ports (outp, outn, ct) are at the top edge, and outp and outn run down the cell on 4 µm met5 spines over the bank. The cross-coupled pair is a common-centroid array (ABBABAAB) with a shorted dummy at each end, gates strapped top and bottom, inside its own substrate guard ring. The four Gm cells sit two on each side of the tank's axis, the right pair drawn as the mirror of the left. The bank is built from 5.6 µm unit MIM capacitors in groups of 1, 2, 4 and 8 a side, mirrored about the axis, with each bit's switch, bias resistors and inverter on the axis. The PMOS tails, replicas and switches share an n-well on vcore, and each inverter has a small well on vdd. vss is the only net that taps the substrate.

The drawn core has its own configuration, `signoff/vco_core.toml` (kind analog, with its locked limits). It requires zero errors from Magic's full rules and the kit's KLayout deck, and an LVS match from netgen (62 devices and 17 ports). Its one row, core_top_band, comes from the `core` bench: band 0, the coil's pi model and the varactor with its wells at 1.25 V, every Gm cell on and the tails fed from ideal 28 and 60 µA replica sinks. Its fault, `missing_contact`, leaves out the via from xpad's bottom plate to outn and must fail LVS.

The extraction adds 141 fF of wiring on outp, 140 fF on outn and 165 fF on ct (1,160 fF in all). Magic gives each finger its own device, 381 MOSFETs where the schematic has 50. The merged netlist keeps every wiring capacitor and the junction areas that Magic assigned, and ngspice runs the core bench at tt on it in 1.3 s of CPU against 11.1 s on Magic's netlist, with the frequency within 0.04% (4.6090 against 4.6071 GHz). signoff checks it against the schematic and simulates it as the core's extraction in every bench of `signoff/alktankclock.toml` that holds the core: loop, model, spur, vco, amplitude and detector_tank.

## The regulator

`spice/ldo.sp` makes vcore from vdd with a PMOS pass device (3000/0.35 µm, low threshold) driven by a five-transistor error amplifier (160 µA, low-threshold NMOS inputs, mirror loads on vdd). The amplifier compares vref (0.75 V from the bias block's bandgap, filtered at about 100 kHz) with half of vcore. The divider's top resistor is 3% short, which takes out the amplifier's systematic offset of about 10 mV at the input, so vcore sits at 1.505 to 1.512 V. The output capacitor is twelve 17 pF MIM plates behind about 100 Ω, whose zero near 8 MHz restores the loop's phase, with 4 pF directly on vcore for the core's second harmonic. The pass gate's own capacitance is the dominant pole. The amplifier's loads are referred to vdd, so the gate follows the supply's ripple, and what the loop must cancel is the ripple that the pass device's output conductance (about 5 mS at 0.21 V across it) lets through. The design steps are in `doc/notes/regulator-ripple-rejection.md`.

The `ldo` bench (`benches/ldo.sp`) feeds the regulator and the whole bias block from one supply with 1 MHz ripple, so the ripple reaches vref through the bias block's own divider and filter. The load is the extracted core and its coil at band 8 with one Gm cell on and the amplitude amplifier following fixed_bias, the calibration's state during the Gm search. The bench shorts the tank, so the core draws its DC current without oscillating, and leaves out the varactor, which has no path to vcore but through the tank and whose model overflows in this bench's operating points. The loop gain is measured by breaking the reference input and taking the divider's response. A current load beside the core sets the load range (1.5 mA with the core off, 7.6 mA with it on).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Rejection of 1 MHz ripple on vdd and the bias block (dB) | 46.5 | 40.2 | 42.8 | at least 30 at ss_hot |
| vcore at the Gm search's load (V) | 1.512 | 1.505 | 1.510 | 1.47 to 1.53 (own) |
| Fall of vcore at 1.71 V and 7.6 mA (mV) | 4.9 | 3.1 | 5.6 | at most 15 (own) |
| Smallest phase margin, 1.5 mA to 7.6 mA (°) | 61.2 | 69.9 | 57.9 | at least 45 (own) |
| Dip of vcore when one Gm cell switches on (mV) | 34.4 | 33.7 | 32.0 | at most 50 (own) |
| vcore with the core off (V) | 1.560 | 1.671 | 1.529 | |

These figures come from `signoff sim signoff/alktankclock.toml ldo --corner CORNER` on the tree that placed the regulator, with the regulator, the bias block and the amplifier on their schematics and the core extracted; the fall at 1.71 V comes from the same runs after the bench set its current load again at 1.71 V, where the core draws less (before, the load there was 7.42 mA at ff_cold and the fall 5.5 mV).

With the core off, nothing but the divider's 7.5 µA loads the regulator, and at 125 °C the pass device's leakage lifts vcore to 1.67 V. The core pulls it back once it is enabled. The regulator draws about 0.2 mA of its own from vdd. It is placed in `spice/pll.sp`, so it feeds the core in the loop and amplitude benches. The oscillator's block benches (vco, spur, detector_tank, model) still feed the core from the corner's bench supply (1.425, 1.5 and 1.575 V), which brackets the regulator's output, and the loop bench measures the blocks for its model on the regulator's output at its corner. Both are listed in `signoff/pending`, with the regulator's noise, which the noise budget leaves out.

## The logic's flow

`flow/run.sh` runs the stock OpenROAD flow (ORFS, under `$FLOW_HOME`) on `pll_ctrl` for sky130hd into a folder of its own (`make flow` uses `build/flow`). `flow/config.mk` sets the slow and fast corners with their Liberty files and 0.1 ns of setup and hold margin, and skips the flow's repair after the clock tree in favour of its own step (`flow/post_cts.tcl`), as `signoff help closing` describes. `flow/constraint.sdc` clocks `ref_in` at 8.0 ns and `fdiv` at 6.4 ns, derates every delay by 5%, and bounds the synchronised inputs and the Gray count's crossing. The flow's `make lvs` fails as installed on this machine, so the script stops at the final report. The `flow` bench (`benches/flow.py`) runs the script, reads the routing violations from the detailed router's report, and times `6_final.odb` with its parasitics in OpenSTA with each corner's Liberty alone, since the flow's final report merges the two corners.

| Figure | Value | Limit |
|---|---|---|
| Violations after detailed routing | 0 | 0 |
| Worst setup or hold slack, slow corner (ns) | 0.273 | at least 0 |
| Worst setup or hold slack, fast corner (ns) | 0.099 | at least 0 |
| Cells, tap cells included | 1,561 | |
| Area (µm²) | 13,128 | |
| Power, the flow's default activity at the fast corner (mW) | 3.71 | |

These figures come from `signoff sim signoff/alktankclock.toml flow --corner tt` on the same tree.

The first run missed the slow corner by 0.61 ns in `band_search`, through the Gray count's decode, the window's difference and the band choice, so the decoded count and the difference are now registered (`doc/notes/flow-slow-corner-slack.md`).

## The loop bench

`benches/loop.py` first finds the calibration state with 12 ns runs of the whole deck with the pump off and the filter preset: the smallest Gm code that gives at least 800 mV differential peak with the 2.8 mA search core (the Gm search's rule), the band nearest 4.0 GHz at vmid, and the lock voltage by a secant search on the vtune measured in each run. C1, vctrl and vtune are preset to that voltage, and the varactor's gates to the level that keeps their mean at rest once the tank swings: each trial moves the gates' preset against the shift of their mean that it showed. The deck starts from the bias block's own operating point, which the whole deck does not find from the default guess at ff_cold. A 100 ns run finds the divider's edges, and the loop deck's own first cycle is rerun (up to three times) until the reference leads the first divider edge by the 1 ns step. The whole run starts beside each of these first-cycle runs, since it is the same deck with a later stop, and is kept once its first cycle shows the step; otherwise it is stopped and started again with the reference moved. The bench fails when the first cycle's error is not within 10% of the step, and prints it (`first_error_ps`). One extra reference pulse before the pump starts sets the PFD's pairing, and the pump starts 80 ns into the run, after vtune has recovered from the oscillation's start.

The whole deck then runs for 100 reference cycles with the pump enabled. The bench prints the largest phase error over cycles 90 to 99, whether the lock detector was asserted through those cycles, and the power from the 1.8 V supply over the same cycles, which carries the regulator and so the core. It measures the blocks at the corner as the model bench does, in a second thread beside its own runs and with the core on the regulator's output at the corner (from an operating point of the bias block, the regulator and the core), then runs the model on the same 1 ns step, and prints the largest difference of the model's phase error from the transistors' as a share of the step (`model_error_pct`).

In this run the amplitude amplifier is held at its hand-over state (enable low), so the core runs at the search's 2.8 mA with the preset cells. The amplitude loop is closed in the `amplitude` bench. Every run of the loop's deck keeps only the vectors that it writes out (`save`), since ngspice otherwise keeps every node of the transient in memory, over 4 GB for a 100-cycle run, and four such runs side by side ran the machine out of memory (`doc/notes/loop-memory.md`).

## The model, the noise budget and the logic bench

The phase-domain model (`model/`, described in `doc/model.md`) steps the loop once per reference cycle with numba. `benches/model.py` measures the blocks at the corner through the corner's netlists (the oscillator over band, vtune and -40, 27 and 125 °C, the varactor node's impedance, the pump's currents and the PFD's overlap, the dividers' delay), then prints the linearised loop's bandwidth and phase margin, the slips of the two 2 °C/ms temperature ramps and the cold start's lock time. The cold start closes `pll_ctrl` around the model's plant in cocotb and Icarus. At tt it also runs the noise budget (`model/noise.py`, described in `doc/notes/noise-budget.md`), which gives the random jitter and the oscillator's phase noise as estimates from .noise and impulse sensitivity.

The logic bench (`benches/logic.py`) closes `pll_ctrl` around the same plant with the typical parameter set in `tests/cases/model_tt.json`, which `benches/model.py --write-case` generates at tt. Its nine cases are listed in `doc/logic.md`.

## Open items

Every row, cell and fault not yet met or built stands in `signoff/pending` with its reason, and CI prints that list before it runs the tests. Every row of the specification is built and measured. The open items are the corner crossings outside CI, the spur bench's stand-in for the core's centre tap, the block benches' bench supply for the core, and the regulator's noise in the noise budget.

## References

- S. W. Kim, J.-S. Park, Y. G. Pu, J. Hur, K.-Y. Lee, "Design of a Low-Power, Wide-Tuning-Range Voltage-Controlled Oscillator with a Two-Step Automatic Transconductance Calibration" (in Korean), Section II for the switched negative-Gm cells, the digital search, the peak detector and the amplitude amplifier.
- S.-M. Moon, B.-S. Kim, J.-H. Joo, M.-Q. Lee, "A SiGe HBT Quadrature Voltage-Controlled Oscillator Using Active Superharmonic Coupling" (in Korean), Section 2, for the quadrature outputs that are later work.
