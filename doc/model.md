# Phase-domain model

The model in `model/` steps the loop once per reference cycle. Each step starts at a rising reference edge and runs the filter, the PFD and the divided oscillator phase through the 8 ns that follow, event by event. It is compiled with numba, so a temperature ramp of 10.3 million cycles takes about 8 s on one core. Every parameter comes from a block run at the corner by `benches/plant.py`, and the same parameters drive the plant that the logic's cocotb bench closes its loops around.

Phase is kept in seconds of reference time. The phase error of a cycle is the time by which its fdiv edge lags its rising reference edge, so a positive error gives an up pulse.

## Loop equations

The filter and the varactor's control node form one linear network with four nodes: the zero node (C1), vctrl (C2), vtune (the varactor wells) and the deviation of the varactor gates from their bias. With C the capacitance matrix, G the conductance matrix and b the unit vector at vctrl,

    C dx/dt = -G x + b i

where i is the pump current, plus the clamp's current G_clamp·vmid while the clamp is closed. The gates are coupled to the tank, whose common mode falls by a share m of a vtune change as the amplitude follows vtune, so the gates' row of C carries m·Ccouple - Cvar against vtune while vtune's row carries -Cvar. C is therefore not symmetric, and the eigenproblem of -C⁻¹G is solved once for the clamp open and once for it closed. In modal coordinates z = V⁻¹x each mode moves as exp(λ t), and a constant current over a segment of length τ adds (exp(λ τ) - 1)/λ times its share. The response over a segment is therefore exact, whatever its length.

The varactor sees vtune less the gate deviation, u = x3 - x4. The oscillator frequency follows the fitted table f(band, u, T) and is linearised about u at the start of the segment, again wherever u has moved by more than 2 mV. The oscillator's phase over a segment is then the exact integral of that line over the network's response. An oscillator crossing every 32 cycles schedules an fdiv edge one divider delay later.

The PFD is a state machine on these events. A reference edge sets up, an fdiv edge sets dn, and once both are high they clear after the measured reset overlap. An edge that arrives during the reset is lost, as in the NAND PFD. While up or dn is high the pump drives its measured current at the present vctrl, in sub-steps of 0.25 ns, and stops at the supply rails. The pump's current builds up over its first cycles after the enable, and each of those cycles is scaled by its measured share. A pulse longer than 0.5 ns sets the wide flag for that cycle.

A cycle slip is a cycle whose unwrapped phase error has moved more than one reference period from the current reference, which then moves by one period.

## Oscillator table

At each of -40, 27 and 125 °C the bench runs the oscillator (`oscillate` of the vco bench, with the corner's process and supply and the varactor gates settled) at bands 0, 1, 2, 4 and 8 at vmid, and over nine tuning voltages from 0.3 to 1.4 V on the band nearest 4.0 GHz. Because (1 GHz / f)² is linear in the tank's capacitance, each temperature is fitted as

    (1 GHz / f)² = a + Σ w_k·band_k + A·tanh((u - c) / s) + d·u + e·u²

where band_k are the band bits. The quadratic term takes up the bend at the top of the drawn core's tuning range at -40 °C, where the bank switches' junction capacitance moves with the plates' level. The tanh's centre c and width s are found by least squares with the other terms solved linearly; the fit needs seven tuning voltages or more, one beyond the six terms that shape the curve, and a point more than 0.2% off the fit fails the bench. The three fits are joined by a quadratic in temperature. Kvco at the lock point is the slope of this table.

The oscillator runs at the Gm code on which the search stops at the corner's temperature (band 8, vmid, the search's 2.8 mA core, the fewest cells that reach 800 mV), because the varactor's large-signal slope depends on the swing.

## Linearised loop

Bandwidth is the open-loop unity-gain frequency and phase margin is read there. The open loop is

    G(s) = Icp·Kvco·H(s)·exp(-sT/2) / (N·s)

where H(s) is the varactor voltage u per ampere into vctrl, solved from (sC + G) x = b, Kvco the table's slope at the lock point with the gates at rest, Icp the mean of the up and down currents there, N = 32 and T the reference period. H(s) holds the doublet of the gate bias resistors with the coupling capacitors: below the doublet the gates stay at their bias and u follows vtune, above it the gates follow vtune by (Cvar - m·Ccouple)/(Cvar + Ccouple). The crossing is bracketed by the ladder of `pll.ladder` with C3 and Kvco taken above the doublet, and the doublet's phase is added to that ladder's unwrapped phase.

The gain above the doublet, Kvco less the gates' share, must agree within 2% with the gain that a vtune step on the oscillating tank gives with the gates free (row loop_gain_step). A share taken from the resting varactor alone would read the gain at tt about 7% low (`doc/notes/model-gate-share.md`).

## Parameters

The bench writes the parameters of its corner to `model_params.json` in its run folder. `tests/cases/model_tt.json` is the typical set, written by `benches/plant.py --write-case tests/cases/model_tt.json` at tt.

| Section, key | Meaning | Source |
|---|---|---|
| filter r1_ohm, c1_f, c2_f | zero resistor, integrating and ripple capacitors | AC impedance at vctrl with vtune open, fitted |
| filter r3_ohm, clamp_ohm | series resistor, clamp on resistance | AC impedance with vtune grounded, and with the clamp closed |
| varactor c_well_f, c_couple_f, r_gate_ohm | both halves together: well capacitance, coupling capacitors, gate bias resistance | AC admittance at vtune and the gates' share on a resting tank, at the lock voltage, fed by the bias block, fitted as one doublet |
| varactor c_var_f, tank_share | varactor capacitance averaged over the swing, share m of a vtune change by which the tank's common mode falls | the charge per volt and the gates' share of a ±30 mV vtune step on the oscillating tank at the lock voltage, read 8 to 28 ns after it against the opposite step |
| pump up_a, down_a | up and down currents, quadratic in vctrl (ascending coefficients) | DC sweep of the pump at code 1 over 0.45 to 1.25 V, fed from the bias block's ibias_cp |
| pump start | charge of each pulse after the pump's enable, as a share of the settled charge, until within 2% | PFD and pump with fdiv 1 ns late and the enable half a period before the first pulse |
| pfd reset_s | reset overlap | up and dn widths with ref_in and fdiv on the same edge, PFD loaded by the pump |
| pfd wide_s | wide flag threshold, 0.5 ns | design value of the PFD |
| divider delay_s | tank crossing to fdiv | 4.0 GHz tank sine through the CML divider, its converters and the TSPC chain, stage by stage |
| oscillator temperatures_c, rows | tank fit at -40, 27 and 125 °C | oscillator runs |
| amplitude rp_ohm | tank parallel resistance at each temperature | π·A/(2·I) on the search's code, at vmid on the band nearest 4.0 GHz |
| amplitude core_a, cell_a | search core current and one cell's current | vcore current with no cell, and its rise with the search's cells |
| amplitude set_v, check_fraction, loop_hz, core_min_a, core_max_a, detector_s | 800 mV, 90%, 1 MHz, 1.5 and 4.5 mA, 10 ns | design values of the amplitude loop and detector |
| bias vmid_v, vdd_v, ref_good_s | 0.85 V, the corner's supply, 5 µs | design values |

Pump codes other than 1 scale the measured currents by 124, 248 and 310 over 186 µA. The filter, pump, PFD and divider are measured at the corner's temperature only, and the ramps hold them there.

## Plant

`model/plant.py` wraps the loop for the logic bench. Each `step` is one reference cycle and takes the logic's outputs for it.

| Input | Effect |
|---|---|
| band, gm_code, icp_code | codes, 0 to 15, 0 to 15 and 0 to 3 |
| cp_enable | pump on; with it low the PFD still runs but no current flows |
| clamp | vctrl tied to vmid through the clamp's resistance |
| amp_enable | the amplitude loop trims the core between 1.5 and 4.5 mA toward 800 mV, first order at 1 MHz; low, the core stays at the search current |
| core_enable | oscillator on |
| precharge | varactor gates held at their bias |
| sel_check, strobe | at a strobe the comparator latches whether the amplitude exceeds 800 mV, or 720 mV with sel_check |

| Output | Meaning |
|---|---|
| fdiv_edges | fdiv rising edges in this cycle, s after its rising reference edge |
| wide | an up or dn pulse over 0.5 ns in this cycle |
| comparator | the value latched at the last strobe |
| ref_good | bias reference good, after ref_good_s |
| phase_error_s | nearest fdiv edge less the reference edge, within half a period |
| frequency_hz, amplitude_v, vctrl_v | oscillator frequency, differential peak, control voltage |

The amplitude is (2/π)·(core + cells·cell)·Rp, followed through a first-order lag of detector_s. Overrides change the plant for a test case, as listed at the top of `model/plant.py`: the tank resistance, a reference that never becomes good, a frequency offset that no band covers, a slow oscillator from a given time, the temperature and a detector offset.

## Running it

Three benches share the block runs' code and each measures what it needs at its corner. `benches/model.py` (bench `model`) finds the Gm code, the band nearest 4.0 GHz and its lock voltage and Kvco from a few oscillator runs, steps vtune on the oscillating tank there, measures the varactor node and the filter by AC and the pump's currents, and prints the linearised loop's bandwidth and phase margin. `benches/plant.py` (bench `plant`) builds the oscillator's tables at -40, 27 and 125 °C and every other block of the model, runs both temperature ramps, and calls `benches/cold_start.py` with the corner's parameters for the lock time. `benches/noise.py` (bench `noise`, at tt) finds the same lock point and linearised loop as the model bench and runs the noise budget of `model/noise.py`. The loop bench (`benches/loop.py`) measures the same blocks after its transistor run, runs the model on its own 1 ns step on the transistor run's band, with the pump enabled half a period before the step as on the transistors, and prints the largest difference between the two error sequences as a share of the step (`model_error_pct`).

Note that the model holds no device noise, so its errors are those of a noiseless loop. The varactor's gate network is fitted as a single doublet, while the kit's resistor adds a slower tail that the fit averages, within 3% of the admittance.
