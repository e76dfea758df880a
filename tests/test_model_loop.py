"""Phase-domain loop tests."""

import copy
import math

import numpy as np
import pytest
from scipy.linalg import expm

from model import kernel
from model.linear import closed_loop, equivalent_ladder, open_loop, unity_gain
from model.loop import PERIOD, Loop, ModelError, locked, phase_step, temperature_ramp
from model.noise import integrate
from model.params import ParameterError, gate_share, modes, network, nominal
from pll import ladder

TARGET = 4.0e9


def second_order(r1=3e3, c1=100e-12, icp=100e-6, kvco=100e6):
    """A loop that is R1 and C1 alone, for the closed forms of the type-II second-order loop."""
    params = nominal()
    params["filter"].update(r1_ohm=r1, c1_f=c1, c2_f=1e-17, r3_ohm=1.0)
    params["varactor"].update(c_well_f=1e-17, c_var_f=1e-18, c_couple_f=1e-12, r_gate_ohm=1e3)
    params["pump"] = {"up_a": [icp, 0.0, 0.0], "down_a": [icp, 0.0, 0.0], "start": []}
    params["pfd"]["reset_s"] = 1e-13
    params["divider"]["delay_s"] = 1e-15
    # (1 GHz / f)^2 linear in u, so that Kvco is kvco at 4.0 GHz and 0.85 V
    y0 = (1e9 / TARGET) ** 2
    slope = -2 * y0 / TARGET * kvco
    row = [y0 - slope * 0.85, 0.0, 0.0, 0.0, 0.0, 0.0, 0.85, 1.0, slope, 0.0]
    params["oscillator"]["rows"] = [list(row), list(row), list(row)]
    natural = math.sqrt(icp * kvco / (32 * c1))
    damping = icp * kvco * r1 / 32 / (2 * natural)
    return params, natural, damping


# linear loop

def test_equivalent_ladder_without_doublet_matches_pll_ladder():
    params = nominal()
    params["varactor"].update(c_couple_f=1e-6, r_gate_ohm=1e15)
    mine = unity_gain(params, 240e-6, 768e6)
    theirs = ladder.unity_gain(equivalent_ladder(params, 240e-6, 768e6))
    assert mine[0] == pytest.approx(theirs[0], rel=1e-6)
    assert mine[1] == pytest.approx(theirs[1], abs=1e-3)


def test_doublet_costs_little_margin_at_crossover():
    params = nominal()
    bandwidth, margin = unity_gain(params, 240e-6, 768e6)
    reference, reference_margin = ladder.unity_gain(equivalent_ladder(params, 240e-6, 768e6))
    assert bandwidth == pytest.approx(reference, rel=0.01)
    assert -2 < margin - reference_margin < 0


def test_c1_at_a_tenth_drops_the_margin():
    params = nominal()
    _, margin = unity_gain(params, 240e-6, 768e6)
    params["filter"]["c1_f"] /= 10
    _, low = unity_gain(params, 240e-6, 768e6)
    print(f"margin {margin:.1f} deg, with C1 at a tenth {low:.1f} deg")
    assert margin > 55 and low < 30


def test_flat_spectrum_through_the_loop_gives_the_noise_bandwidth():
    params, natural, damping = second_order()
    f = np.logspace(2, 9, 3001)
    _, tracking = closed_loop(f, params, 100e-6, 100e6)
    flat = 1e-12
    expected = flat * natural * (1 + 4 * damping ** 2) / (8 * damping)
    print(f"damping {damping:.2f}, natural {natural / 2 / math.pi / 1e6:.3f} MHz")
    assert integrate(f, flat * np.abs(tracking) ** 2, 1e2, 1e9) == pytest.approx(expected, rel=0.02)


def test_tank_common_mode_raises_the_gain_above_the_gate_pole():
    print("gates' share with the tank's common mode falling against vtune")
    params = nominal()
    params["varactor"]["tank_share"] = 0.06
    var = params["varactor"]
    share = (var["c_var_f"] - 0.06 * var["c_couple_f"]) / (var["c_couple_f"] + var["c_var_f"])
    assert gate_share(params) == pytest.approx(share, rel=1e-12)
    c, g = network(params)
    gates = np.linalg.solve(2j * math.pi * 100e6 * c + g, np.eye(4)[1])
    assert gates[3] / gates[2] == pytest.approx(share, rel=1e-3)
    still = nominal()
    assert abs(open_loop(3e6, params, 240e-6, 800e6)[0]) > 1.01 * abs(open_loop(3e6, still, 240e-6, 800e6)[0])


def test_modes_follow_the_network_with_the_tank_share():
    print("modal step response against the node equations")
    params = nominal()
    params["varactor"]["tank_share"] = 0.06
    c, g = network(params)
    block = modes(params)[0]
    rates, inputs, vectors, inverse = block[0], block[1], block[3:7], block[7:11]
    start = np.array([0.9, 0.85, 0.84, 0.002])
    for tau in (1e-9, 50e-9, 2e-6):
        grow = np.where(rates == 0, tau, np.expm1(rates * tau) / np.where(rates == 0, 1, rates))
        modal = vectors @ (np.exp(rates * tau) * (inverse @ start) + grow * inputs * 100e-6)
        # the state with a constant drive, as one exponential of the augmented system
        augmented = np.zeros((5, 5))
        augmented[:4, :4] = -np.linalg.solve(c, g)
        augmented[:4, 4] = np.linalg.solve(c, np.eye(4)[1] * 100e-6)
        exact = (expm(augmented * tau) @ np.append(start, 1.0))[:4]
        assert modal == pytest.approx(exact, rel=1e-6, abs=1e-9), tau


def test_linear_loop_refuses_garbled_input():
    with pytest.raises(ladder.LoopError):
        open_loop([0.0, 1e6], nominal(), 240e-6, 768e6)
    with pytest.raises(ladder.LoopError):
        unity_gain(nominal(), -240e-6, 768e6)


# kernel

def test_lock_holds_with_no_error():
    loop, band, vtune = locked(nominal(), 27.0)
    errors, frequencies = loop.run(300)
    assert np.max(np.abs(errors)) < 1e-13
    assert frequencies[-1] == pytest.approx(TARGET, rel=1e-6)


def test_step_response_matches_the_second_order_closed_form():
    params, natural, damping = second_order()
    step = 1e-9
    errors = phase_step(params, 27.0, step, 400)
    time = np.arange(400) * PERIOD
    damped = natural * math.sqrt(1 - damping ** 2)
    expected = step * np.exp(-damping * natural * time) * (np.cos(damped * time)
                                                           - damping * natural / damped * np.sin(damped * time))
    worst = np.max(np.abs(errors - expected)) / step
    print(f"largest difference from the closed form: {worst * 100:.2f}% of the step")
    assert worst < 0.03
    assert np.max(np.abs(errors - (-expected))) / step > 0.5


def test_step_of_either_sign_returns_to_lock():
    for step in (0.8e-9, -0.8e-9):
        errors = phase_step(nominal(), 27.0, step, 200)
        assert errors[0] == pytest.approx(step, rel=1e-3)
        assert abs(errors[-1]) < 5e-12


def test_fdiv_count_at_a_known_offset():
    loop, band, vtune = locked(nominal(), 27.0)
    loop.set_inputs(clamp=1, pump=0, offset_hz=40e6)
    loop.preset(nominal()["bias"]["vmid_v"])
    frequency = loop.frequency(band, nominal()["bias"]["vmid_v"], 27.0)[0] + 40e6
    count = 0
    for _ in range(256):
        count += len(loop.step()["edges"])
    assert abs(count - 256 * frequency / TARGET) <= 1


def test_wide_flag_only_for_long_pulses():
    for step, wide in ((0.2e-9, False), (1.0e-9, True), (-1.0e-9, True)):
        loop, band, vtune = locked(nominal(), 27.0)
        loop.preset(vtune, error=step)
        assert loop.step()["wide"] is wide


# temperature ramps

def drifting(shift_hz, width=0.1):
    """A tank whose frequency falls by shift_hz from -40 to 125 C, with a narrow tanh tuning range."""
    params = nominal()
    rows = []
    for temperature in params["oscillator"]["temperatures_c"]:
        f = TARGET - shift_hz * (temperature + 40) / 165
        y0 = (1e9 / f) ** 2
        rows.append([y0, 0.0, 0.0, 0.0, 0.0, -0.004, 0.85, width, 0.0, 0.0])
    params["oscillator"]["rows"] = rows
    return params


def slips_expected(params, start, stop, rate, vsat):
    """Divided cycles lost once the loop has run out of tuning, integrated over the made-up ramp."""
    loop = Loop(params)
    cycles = int(round(abs(stop - start) / rate / PERIOD))
    temperature = start + np.sign(stop - start) * rate * PERIOD * np.arange(cycles)
    f = np.array([loop.frequency(0, vsat, t)[0] for t in temperature])
    short = np.maximum(TARGET - f, 0) / 32 * PERIOD
    return np.sum(short)


def test_small_drift_gives_no_slip():
    result = temperature_ramp(drifting(20e6), -40.0, 125.0, rate=165 / (20000 * PERIOD))
    assert result["slips"] == 0
    assert result["cycles"] == 20000


def test_slip_count_on_a_made_up_ramp():
    params = drifting(400e6)
    rate = 165 / (20000 * PERIOD)
    result = temperature_ramp(params, -40.0, 125.0, rate=rate)
    expected = slips_expected(params, -40.0, 125.0, rate, params["bias"]["vdd_v"])
    print(f"slips {result['slips']}, expected about {expected:.1f}")
    assert result["slips"] > 5
    assert abs(result["slips"] - expected) <= 3


def test_ramp_refuses_garbled_input():
    with pytest.raises(ModelError):
        temperature_ramp(nominal(), -40.0, 125.0, rate=-2e3)
    with pytest.raises(ModelError):
        temperature_ramp(nominal(), -40.0, 300.0)
    broken = copy.deepcopy(nominal())
    broken["filter"]["c1_f"] = -68e-12
    with pytest.raises(ParameterError):
        temperature_ramp(broken, -40.0, 125.0)


def test_pump_start_slows_the_first_corrections():
    params = nominal()
    full = phase_step(params, 27.0, 1e-9, 3)
    params["pump"]["start"] = [0.5, 0.5]
    slow = phase_step(params, 27.0, 1e-9, 3)
    first_full, first_slow = full[0] - full[1], slow[0] - slow[1]
    print(f"first correction {first_full * 1e12:.1f} ps at full current, {first_slow * 1e12:.1f} ps at half")
    assert first_slow == pytest.approx(first_full / 2, rel=0.1)
