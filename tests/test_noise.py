"""Noise budget tests."""

import math

import numpy as np
import pytest

from model import noise
from pll import ladder

CARRIER = 4e9
FREQUENCY = np.logspace(3, 9, 61)
LOOP = ladder.Loop(icp=240e-6, r1=3.9e3, c1=68e-12, c2=0.6e-12, r3=500, c3=2.2e-12, kvco=770e6)


# jitter integration

def test_flat_spectrum_integrates_to_closed_form():
    level = -100.0
    psd = np.full(FREQUENCY.size, 2 * 10 ** (level / 10))
    expected = math.sqrt(2 * 10 ** (level / 10) * (40e6 - 10e3)) / (2 * math.pi * CARRIER)
    print(f"flat -100 dBc/Hz: expected {expected * 1e12:.4f} ps")
    assert noise.jitter(FREQUENCY, psd, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert expected * 1e12 == pytest.approx(3.5584, abs=1e-4)


def test_falling_spectrum_integrates_to_closed_form():
    # S = K / f^2 integrates to K (1/f1 - 1/f2) on a coarse grid as well
    constant = 1e-2
    coarse = np.logspace(3, 9, 7)
    expected = math.sqrt(constant * (1 / 10e3 - 1 / 40e6)) / (2 * math.pi * CARRIER)
    assert noise.jitter(coarse, constant / coarse ** 2, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_band_edges_count_once():
    psd = np.full(FREQUENCY.size, 1e-12)
    whole = noise.integrate(FREQUENCY, psd, 10e3, 40e6)
    split = noise.integrate(FREQUENCY, psd, 10e3, 1e6) + noise.integrate(FREQUENCY, psd, 1e6, 40e6)
    assert whole == pytest.approx(split, rel=1e-12)
    assert whole == pytest.approx(1e-12 * (40e6 - 10e3), rel=1e-12)


def test_dbc_is_half_the_phase_density():
    assert noise.dbc(2e-11) == pytest.approx(-110.0, abs=1e-9)


# impulse sensitivity

def grid(points=64):
    return 2 * np.pi * np.arange(points) / points


def test_isf_white_noise_matches_hand_formula():
    # Gamma = cos(x) with q_max = 1 pC: L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2)
    x, h, density = grid(), 1e12 * np.cos(grid()), 1e-22
    psd = noise.isf_phase_psd([1e6], h, np.full(x.size, density))
    expected = 0.5 * 1e24 * density / (2 * math.pi * 1e6) ** 2
    print(f"cos ISF, 1e-22 A^2/Hz: {noise.dbc(psd[0]):.2f} dBc/Hz at 1 MHz")
    assert psd[0] == pytest.approx(expected, rel=1e-12)
    assert noise.dbc(psd[0]) == pytest.approx(-121.99, abs=0.01)


def test_isf_weights_noise_by_its_phase():
    # noise only while cos(x) > 0, so the mean of h^2 alpha^2 is a quarter of H^2
    x = grid(256)
    h = 1e12 * np.cos(x)
    on = np.where(np.cos(x) > 1e-12, 1e-22, 0.0) + np.where(np.abs(np.cos(x)) <= 1e-12, 0.5e-22, 0.0)
    psd = noise.isf_phase_psd([1e6], h, on)
    assert psd[0] == pytest.approx(0.25 * 1e24 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_slow_noise_follows_the_isf_dc_term_with_its_sign():
    x = grid()
    slow = np.full((x.size, 1), 1e-18)
    zero_mean = noise.isf_phase_psd([1e4], 1e12 * np.cos(x), np.zeros(x.size), slow)
    offset = noise.isf_phase_psd([1e4], 0.1e12 + 1e12 * np.cos(x), np.zeros(x.size), slow)
    negative = noise.isf_phase_psd([1e4], -0.1e12 + 1e12 * np.cos(x), np.zeros(x.size), slow)
    expected = (0.1e12) ** 2 * 1e-18 / (2 * math.pi * 1e4) ** 2
    assert zero_mean[0] == pytest.approx(0.0, abs=1e-6 * expected)
    assert offset[0] == pytest.approx(expected, rel=1e-9)
    assert negative[0] == pytest.approx(expected, rel=1e-9)


def test_slow_noise_on_half_the_cycle_counts_as_its_mean_squared():
    # noise only while cos(x) > 0 on a constant sensitivity: (mean of h sqrt(S))^2 = (H/2)^2 S
    x = grid(256)
    slow = np.where(np.cos(x) > 0, 1e-18, 0.0)[:, None]
    psd = noise.isf_phase_psd([1e5], np.full(x.size, 1e11), np.zeros(x.size), slow)
    assert psd[0] == pytest.approx((0.5e11) ** 2 * 1e-18 / (2 * math.pi * 1e5) ** 2, rel=1e-9)


def test_fourier_fit_recovers_harmonics_from_uneven_phases():
    rng = np.random.default_rng(3)
    phase = np.sort(rng.uniform(0, 2 * np.pi, 32))
    truth = lambda x: 0.2 + np.cos(x) - 0.5 * np.sin(2 * x) + 0.1 * np.cos(3 * x)  # noqa: E731
    fitted = noise.fourier_fit(phase, truth(phase), 4)
    np.testing.assert_allclose(fitted(grid()), truth(grid()), atol=1e-9)


def synthetic_runs(steps, kick_phases, drifts=None, frequency=CARRIER, gap=16, settle=10):
    period = 1 / frequency
    time = np.arange(0, (settle + gap * (len(steps) + 1)) * period, period / 200)
    kicks = np.array([(settle + gap * k + 1 + phase / (2 * np.pi)) * period for k, phase in enumerate(kick_phases)])
    drifts = np.zeros(len(steps)) if drifts is None else drifts
    phase = np.zeros_like(time)
    for kick, step, drift in zip(kicks, steps, drifts):
        phase += np.where(time >= kick, step + 2 * np.pi * drift * (time - kick), 0.0)
    return time, np.sin(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time + phase), kicks


def test_kick_response_reads_steps_and_phases():
    steps = [0.02, -0.01, 0.005, 0.0, -0.03]
    phases = [0.3, 1.5, 3.0, 4.5, 6.0]
    time, reference, kicked, kicks = synthetic_runs(steps, phases)
    phase, found, drift = noise.kick_response(time, reference, time, kicked, kicks)
    print(f"steps found: {np.round(found, 5)}")
    np.testing.assert_allclose(found, steps, atol=2e-4)
    np.testing.assert_allclose(drift, 0, atol=1e3)
    # each kick's phase in the kicked run's own cycle, moved by the steps before it
    expected = (np.array(phases) + np.concatenate([[0], np.cumsum(steps)[:-1]])) % (2 * np.pi)
    np.testing.assert_allclose(phase, expected, atol=2e-3)


def test_kick_response_keeps_frequency_changes_out_of_steps():
    steps = [0.02, -0.01, 0.005]
    drifts = [50e3, -20e3, 0.0]
    time, reference, kicked, kicks = synthetic_runs(steps, [0.5, 2.0, 4.0], drifts)
    _, found, drift = noise.kick_response(time, reference, time, kicked, kicks)
    np.testing.assert_allclose(found, steps, atol=2e-4)
    np.testing.assert_allclose(drift, drifts, atol=2e3)


def test_kick_response_rejects_a_slipped_run():
    time, reference, _, kicks = synthetic_runs([0.0, 0.0], [1.0, 2.0])
    slipped = np.sin(2 * np.pi * CARRIER * time + np.pi)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(time, reference, time, slipped, kicks)


def test_kick_response_rejects_crowded_kicks():
    time, reference, kicked, kicks = synthetic_runs([0.01, 0.01], [1.0, 2.0])
    with pytest.raises(noise.NoiseError):
        noise.kick_response(time, reference, time, kicked, [kicks[0], kicks[0] + 5 / CARRIER])


# loop shaping

def test_loop_passes_pump_in_band_and_oscillator_out_of_band():
    high_pass, low_pass = noise.closed_loop(np.array([1e3, 1e9]), LOOP)
    assert high_pass[0] < 1e-3 and low_pass[0] == pytest.approx(1, rel=1e-3)
    assert high_pass[1] == pytest.approx(1, rel=1e-3) and low_pass[1] < 1e-3
    out = noise.shaped(np.array([1e3]), LOOP, pump=np.array([1e-24]), reference=np.array([1e-15]))
    assert out["pump"][0] == pytest.approx(1e-24 * (2 * math.pi * 32 / 240e-6) ** 2, rel=1e-3)
    assert out["reference"][0] == pytest.approx(1e-15 * 32 ** 2, rel=1e-3)


# .noise results

def test_split_density_takes_white_at_the_top():
    frequency = np.logspace(3, 9, 25)
    offsets = np.array([1e4, 1e6, 1e9, 4e9])
    white, excess = noise.split_density(frequency, 1e-22 + 1e-16 / frequency, offsets)
    assert white == pytest.approx(1e-22 + 1e-25, rel=1e-9)
    np.testing.assert_allclose(excess, [1e-20 - 1e-25, 1e-22 - 1e-25, 0, 0], rtol=1e-6, atol=1e-30)
    with pytest.raises(noise.NoiseError):
        noise.split_density(frequency[:-4], (1e-22 + 1e-16 / frequency)[:-4], offsets)


def test_groups_sum_device_totals_only():
    columns = {
        "frequency": np.array([1e3, 1e4]),
        "onoise_spectrum": np.array([5.0, 5.0]),
        "onoise.m.xbias.xa.msky130_fd_pr__nfet_01v8": np.array([3.0, 3.0]),
        "onoise.m.xbias.xa.msky130_fd_pr__nfet_01v8.id": np.array([2.0, 2.0]),
        "onoise_r.xfilter.xr1.rbody": np.array([4.0, 4.0]),
        "onoise_r.xfilter.xr1.rbody_thermal": np.array([4.0, 4.0]),
    }
    sums = noise.groups(columns, {"filter": (".xfilter.",), "bias": (".xbias.",)})
    np.testing.assert_allclose(sums["filter"], 16.0)
    np.testing.assert_allclose(sums["bias"], 9.0)


# garbled and missing inputs

def test_garbled_spectrum_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 two\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(path)
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(path)
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path / "missing.dat")


def test_spectrum_file_reads_with_repeated_scale(tmp_path):
    path = tmp_path / "all.dat"
    path.write_text(" frequency frequency onoise_r1 onoise_spectrum\n 1e3 1e3 1e-9 2e-9\n 1e4 1e4 1e-9 2e-9\n")
    columns = noise.read_spectra(path)
    np.testing.assert_allclose(columns["onoise_spectrum"], [2e-9, 2e-9])


@pytest.mark.parametrize("frequency, psd", [
    ([1e3, 1e3, 1e9], [1e-12, 1e-12, 1e-12]),
    ([1e3, 1e6, 1e9], [1e-12, float("nan"), 1e-12]),
    ([1e3, 1e6, 1e9], [1e-12, -1e-12, 1e-12]),
    ([1e3, 1e6], [1e-12]),
    ([1e5, 1e6, 1e9], [1e-12, 1e-12, 1e-12]),
])
def test_bad_spectrum_fails(frequency, psd):
    with pytest.raises(noise.NoiseError):
        noise.jitter(np.array(frequency), np.array(psd), CARRIER)


def test_bad_isf_fails():
    x = grid(16)
    with pytest.raises(noise.NoiseError):
        noise.isf_phase_psd([1e6], np.where(x > 1, np.nan, 1e12), np.full(16, 1e-22))
    with pytest.raises(noise.NoiseError):
        noise.isf_phase_psd([1e6], np.ones(16), np.full(15, 1e-22))
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(x[:5], np.ones(5), 4)
