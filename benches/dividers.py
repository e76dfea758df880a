#!/usr/bin/env python3
"""Divider chain bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import ngspice, waveform  # noqa: E402

TANK_COMMON = 0.65
TANK_PEAK = 0.4
SOURCE_OHMS = 100
IBIAS = 100e-6
OUTPUT_LOAD = "100f"
FDIV_LOAD = "10f"
STEPS_PER_CYCLE = 50
RANGE_GHZ = (3.3, 4.0, 4.8)
# 0.9 times the set amplitude of 800 mV differential peak
LOW_PEAK = 0.36
LOW_GHZ = (3.3, 3.6, 4.0, 4.4, 4.8)
CHAIN_GHZ = 4.0
CHAIN_STOP = 40e-9
TSPC_GHZ = (2.0, 2.5, 3.0, 3.5, 4.0)
CML_COMMON = 1.6
CML_PEAK = 0.2
SUPPLIES = ("div2", "out", "fb", "tspc")


def tank_source(frequency, peak=TANK_PEAK):
    """Differential tank sine through the source resistors, onto inp and inn."""
    return (f"vtank_p tank_p 0 sin({TANK_COMMON} {peak:g} {frequency:g} 0 0 0)\n"
            f"vtank_n tank_n 0 sin({TANK_COMMON} {peak:g} {frequency:g} 0 0 180)\n"
            f"rsrc_p tank_p inp {SOURCE_OHMS}\n"
            f"rsrc_n tank_n inn {SOURCE_OHMS}\n")


def bias_block(corner):
    """The bias block feeding the divider, its other outputs loaded."""
    return (f"vdd_bias vdd_bias 0 {corner['vdd']:g}\n"
            f"vcore vcore 0 {corner['vcore']:g}\n"
            "xbias ibias_cp ibias ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref ref_good\n"
            "+ vdd_bias vdd_bias 0 bias\n"
            "xload_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16\n"
            "xload_det ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            "xload_amp ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38\n"
            "xload_fix fixed_bias fixed_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32\n"
            "xload_cel cell_bias cell_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32\n")


def chain(corner, frequency, peak=TANK_PEAK, real_bias=False):
    """Divider, both converters and the TSPC divider as placed in the product."""
    supplies = "".join(f"vdd_{name} vdd_{name} 0 {corner['vdd']:g}\n" for name in SUPPLIES)
    bias = bias_block(corner) if real_bias else "ibias vdd_div2 ibias 100u\n"
    return (supplies + tank_source(frequency, peak) + bias
            + "xdiv2 inp inn i_p i_n q_p q_n ibias vdd_div2 0 div2_cml\n"
            "xbuf_out i_p i_n clk_out_p clk_out_n vdd_out 0 cml_to_cmos\n"
            f"cload_p clk_out_p 0 {OUTPUT_LOAD}\n"
            f"cload_n clk_out_n 0 {OUTPUT_LOAD}\n"
            "xbuf_fb q_p q_n fb_clk fb_clk_n vdd_fb 0 cml_to_cmos\n"
            "xdiv16 fb_clk fdiv vdd_tspc 0 div16_tspc\n"
            f"cload_fdiv fdiv 0 {FDIV_LOAD}\n")


def simulate(corner, name, body, frequency, stop):
    step = 1 / (frequency * STEPS_PER_CYCLE)
    vectors = ["v(tank_p)", "v(inp)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(clk_out_p)", "v(clk_out_n)", "v(fb_clk)", "v(fdiv)"]
    vectors += [f"i(vdd_{supply})" for supply in SUPPLIES]
    body = ".option method=trap\n" + body
    data, _ = ngspice.run(name, body, corner["dir"], vectors, f"tran {step:g} {stop:g} 0 {step:g}",
                          includes=[corner["header"], corner["netlist"]])
    return data


def safe_frequency(time, value, level, start):
    try:
        return waveform.frequency(time, value, level, start=start)
    except waveform.MeasurementError:
        return 0.0


def duty(time, value, level, start):
    """High time over period, averaged over whole cycles after start."""
    rises = waveform.crossings(time, value, level, "rise")
    falls = waveform.crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise waveform.MeasurementError("fewer than two rising edges for the duty cycle")
    highs = [falls[(falls > a) & (falls < b)][0] - a for a, b in zip(rises[:-1], rises[1:])]
    return float(np.sum(highs) / (rises[-1] - rises[0]))


def input_admittance(data, frequency, start):
    """Fundamental of the current drawn from the tank over the voltage at inp, over whole cycles."""
    time = data["time"]
    cycles = int((time[-1] - start) * frequency)
    grid = np.linspace(time[-1] - cycles / frequency, time[-1], 64 * cycles, endpoint=False)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    voltage = np.interp(grid, time, data["v(inp)"])
    current = (np.interp(grid, time, data["v(tank_p)"]) - voltage) / SOURCE_OHMS
    return np.mean(current * phasor) / np.mean(voltage * phasor)


def supply_currents(data, start, stop):
    time = data["time"]
    stop = min(stop, time[-1])
    currents = {name: -waveform.average(time, data[f"i(vdd_{name})"], start, stop) for name in SUPPLIES}
    currents["div2"] += IBIAS
    return currents


def run_range(corner):
    """Division at the band's ends and centre."""
    failures = 0
    for ghz in RANGE_GHZ:
        frequency = ghz * 1e9
        label = f"{ghz:.1f}".replace(".", "p")
        stop = 4e-9 + 40 / frequency
        data = simulate(corner, f"range_{label}", chain(corner, frequency), frequency, stop)
        time = data["time"]
        start = stop - 30 / frequency
        out = safe_frequency(time, data["v(i_p)"] - data["v(i_n)"], 0.0, start)
        quadrature = safe_frequency(time, data["v(q_p)"] - data["v(q_n)"], 0.0, start)
        error = 100 * (2 * out / frequency - 1)
        divides = int(abs(error) < 1 and abs(200 * quadrature / frequency - 100) < 1)
        failures += 1 - divides
        swing = np.max(data["v(i_p)"][time >= start] - data["v(i_n)"][time >= start])
        current = supply_currents(data, start, stop)["div2"]
        admittance = input_admittance(data, frequency, start)
        print(f"  {ghz:.1f} GHz in: I {out / 1e9:.4f} GHz, Q {quadrature / 1e9:.4f} GHz, "
              f"swing {swing * 1e3:.0f} mV peak, {current * 1e3:.3f} mA", flush=True)
        print(f"f_out_{label}_ghz = {out / 1e9:.4f}")
        print(f"error_{label}_pct = {error:.3f}")
        print(f"divides_{label} = {divides}")
        print(f"swing_{label}_mv = {swing * 1e3:.1f}")
        print(f"idd_{label}_ma = {current * 1e3:.4f}")
        print(f"cin_{label}_ff = {admittance.imag / (2 * np.pi * frequency) * 1e15:.2f}")
        print(f"rin_{label}_kohm = {1e-3 / admittance.real:.2f}")
    print(f"range_failures = {failures}")


def run_range_low(corner):
    """Division at 0.9 times the set amplitude from 3.3 to 4.8 GHz, fed by the bias block."""
    failures = 0
    for ghz in LOW_GHZ:
        frequency = ghz * 1e9
        label = f"{ghz:.1f}".replace(".", "p")
        stop = 4e-9 + 40 / frequency
        data = simulate(corner, f"low_{label}", chain(corner, frequency, LOW_PEAK, real_bias=True), frequency, stop)
        time = data["time"]
        start = stop - 30 / frequency
        out = safe_frequency(time, data["v(i_p)"] - data["v(i_n)"], 0.0, start)
        quadrature = safe_frequency(time, data["v(q_p)"] - data["v(q_n)"], 0.0, start)
        divides = int(abs(200 * out / frequency - 100) < 1 and abs(200 * quadrature / frequency - 100) < 1)
        failures += 1 - divides
        swing = np.max(data["v(i_p)"][time >= start] - data["v(i_n)"][time >= start])
        print(f"  {ghz:.1f} GHz in at {LOW_PEAK * 1e3:.0f} mV a side: I {out / 1e9:.4f} GHz, "
              f"Q {quadrature / 1e9:.4f} GHz, swing {swing * 1e3:.0f} mV peak", flush=True)
        print(f"low_divides_{label} = {divides}")
        print(f"low_swing_{label}_mv = {swing * 1e3:.1f}")
    print(f"range_low_amplitude_failures = {failures}")


def run_chain(corner):
    """Tank sine to fdiv, with power per block."""
    frequency = CHAIN_GHZ * 1e9
    data = simulate(corner, "chain", chain(corner, frequency), frequency, CHAIN_STOP)
    time, vdd = data["time"], corner["vdd"]
    half = vdd / 2

    fdiv_edges = waveform.crossings(time, data["v(fdiv)"], half, "rise")
    fdiv = safe_frequency(time, data["v(fdiv)"], half, 4e-9)
    if fdiv_edges.size >= 2:
        start, stop = fdiv_edges[-2], fdiv_edges[-1]
    else:
        start, stop = CHAIN_STOP - 16e-9, CHAIN_STOP
    print(f"  fdiv edges (ns): {np.array2string(fdiv_edges * 1e9, precision=3)}", flush=True)

    clk_out = safe_frequency(time, data["v(clk_out_p)"] - data["v(clk_out_n)"], 0.0, 8e-9)
    difference = duty(time, data["v(clk_out_p)"] - data["v(clk_out_n)"], 0.0, 8e-9)
    single = duty(time, data["v(clk_out_p)"], half, 8e-9)
    feedback = duty(time, data["v(fb_clk)"], half, 8e-9)
    settled = time >= 8e-9
    low = np.min(data["v(clk_out_p)"][settled])
    high = np.max(data["v(clk_out_p)"][settled])

    currents = supply_currents(data, start, stop)
    total = sum(currents.values())
    print(f"clk_out_ghz = {clk_out / 1e9:.4f}")
    print(f"duty_pct = {100 * difference:.2f}")
    print(f"duty_p_pct = {100 * single:.2f}")
    print(f"duty_fb_pct = {100 * feedback:.2f}")
    print(f"clk_out_low_v = {low:.3f}")
    print(f"clk_out_high_v = {high:.3f}")
    print(f"fdiv_mhz = {fdiv / 1e6:.3f}")
    print(f"ratio = {frequency / fdiv if fdiv else 0:.3f}")
    for name in SUPPLIES:
        print(f"idd_{name}_ma = {currents[name] * 1e3:.4f}")
        print(f"power_{name}_mw = {currents[name] * vdd * 1e3:.4f}")
    print(f"power_mw = {total * vdd * 1e3:.4f}")
    print(f"steps = {time.size}")


def run_tspc(corner):
    """Highest clock that the TSPC divider's first stage follows, fed by the feedback converter."""
    highest = 0.0
    for ghz in TSPC_GHZ:
        frequency = ghz * 1e9
        label = f"{ghz:.1f}".replace(".", "p")
        body = (f"vdd_fb vdd_fb 0 {corner['vdd']:g}\nvdd_tspc vdd_tspc 0 {corner['vdd']:g}\n"
                f"vcml_p cml_p 0 sin({CML_COMMON} {CML_PEAK} {frequency:g} 0 0 0)\n"
                f"vcml_n cml_n 0 sin({CML_COMMON} {CML_PEAK} {frequency:g} 0 0 180)\n"
                f"rsrc_p cml_p q_p {SOURCE_OHMS}\nrsrc_n cml_n q_n {SOURCE_OHMS}\n"
                "xbuf_fb q_p q_n fb_clk fb_clk_n vdd_fb 0 cml_to_cmos\n"
                "xdiv16 fb_clk fdiv vdd_tspc 0 div16_tspc\n"
                f"cload_fdiv fdiv 0 {FDIV_LOAD}\n")
        stop = 4e-9 + 64 / frequency
        step = 1 / (2 * frequency * STEPS_PER_CYCLE)
        data, _ = ngspice.run(f"tspc_{label}", ".option method=trap\n" + body, corner["dir"],
                              ["v(fb_clk)", "v(xdiv16.q1)", "v(fdiv)"], f"tran {step:g} {stop:g} 0 {step:g}",
                              includes=[corner["header"], corner["netlist"]])
        time = data["time"]
        half = corner["vdd"] / 2
        first = safe_frequency(time, data["v(xdiv16.q1)"], half, 4e-9)
        out = safe_frequency(time, data["v(fdiv)"], half, 4e-9)
        divides = abs(2 * first / frequency - 1) < 0.01 and abs(16 * out / frequency - 1) < 0.01
        print(f"  {ghz:.1f} GHz clock: first stage {first / 1e9:.4f} GHz, fdiv {out / 1e6:.2f} MHz", flush=True)
        print(f"tspc_divides_{label} = {int(divides)}")
        if divides:
            highest = ghz
        else:
            break
    print(f"tspc_fmax_ghz = {highest:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("range", "range_low", "chain", "tspc"))
    mode = parser.parse_args().mode
    corner = ngspice.corner()
    print(f"dividers bench, {mode}, at {corner['name']}", flush=True)
    try:
        {"range": run_range, "range_low": run_range_low, "chain": run_chain, "tspc": run_tspc}[mode](corner)
    except (ngspice.SimulationError, waveform.MeasurementError) as error:
        print(f"dividers bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
