import math
import pathlib
import sys

import numpy as np
import pytest

# benches/jitter.py has the package's name, and other tests put benches/ first on the path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
if not hasattr(sys.modules.get("jitter"), "__path__"):
    sys.modules.pop("jitter", None)
from jitter import isf, noise, phase_noise  # noqa: E402
from jitter.loop import Loop, LoopError  # noqa: E402

CARRIER = 3.6e9
PS = 1e-12


# INTEGRATION

def test_flat_phase_noise_gives_closed_form_jitter():
    # L = -120 dBc/Hz flat: sigma_phi^2 = 2 L (f2 - f1)
    offset = phase_noise.grid(10e3, 40e6)
    density = np.full_like(offset, 2e-12)
    expected = math.sqrt(2e-12 * (40e6 - 10e3)) / (2 * math.pi * CARRIER)
    result = phase_noise.rms_jitter(offset, density, CARRIER, 10e3, 40e6)
    assert result == pytest.approx(expected, rel=1e-3)
    assert result == pytest.approx(0.3954 * PS, rel=1e-3)


def test_twenty_db_per_decade_phase_noise():
    offset = phase_noise.grid(10e3, 40e6, per_decade=200)
    density = 1e2 / offset ** 2
    expected = math.sqrt(1e2 * (1 / 10e3 - 1 / 40e6)) / (2 * math.pi * CARRIER)
    assert phase_noise.rms_jitter(offset, density, CARRIER, 10e3, 40e6) == pytest.approx(expected, rel=1e-3)


def test_integration_needs_the_whole_band():
    offset = phase_noise.grid(100e3, 40e6)
    with pytest.raises(phase_noise.BudgetError):
        phase_noise.integrate(offset, np.ones_like(offset), 10e3, 40e6)
    offset = phase_noise.grid(10e3, 40e6)
    density = np.ones_like(offset)
    density[3] = -1
    with pytest.raises(phase_noise.BudgetError):
        phase_noise.integrate(offset, density, 10e3, 40e6)


def test_dbc_is_half_the_phase_density():
    assert phase_noise.dbc(2e-12) == pytest.approx(-120.0)


# LOOP TRANSFER

def first_order_loop():
    # C1 so large and C2 so small that G = icp R1 kvco / (ratio s): unity at icp R1 kvco / (2 pi ratio)
    return Loop(icp=50e-6, kvco=2e9, ratio=24, r1=4e3, c1=1e-6, c2=1e-18)


def test_loop_corner_of_a_first_order_loop():
    loop = first_order_loop()
    corner = 50e-6 * 4e3 * 2e9 / (2 * math.pi * 24)
    assert abs(loop.low_pass(corner)) == pytest.approx(24 / math.sqrt(2), rel=0.01)
    assert abs(loop.high_pass(corner)) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(loop.high_pass(corner / 100)) == pytest.approx(0.01, rel=0.02)
    assert abs(loop.low_pass(corner * 100)) == pytest.approx(0.24, rel=0.02)


def test_loop_ends():
    loop = Loop(icp=35e-6, kvco=2.2e9, ratio=24, r1=4e3, c1=65e-12, c2=5.2e-12)
    assert abs(loop.low_pass(1e3)) == pytest.approx(24, rel=1e-3)
    assert abs(loop.from_pump(1e3)) == pytest.approx(2 * math.pi * 24 / 35e-6, rel=1e-3)
    assert abs(loop.high_pass(1e9)) == pytest.approx(1, rel=1e-3)
    assert abs(loop.from_control(1e9)) == pytest.approx(2.2e9 / 1e9, rel=1e-3)
    assert abs(loop.high_pass(1e3)) < 1e-3


def test_loop_rejects_bad_values():
    with pytest.raises(LoopError):
        Loop(icp=0, kvco=2e9, ratio=24, r1=4e3, c1=65e-12, c2=5.2e-12)
    with pytest.raises(LoopError):
        Loop(icp=35e-6, kvco=float("nan"), ratio=24, r1=4e3, c1=65e-12, c2=5.2e-12)


# ISF FROM KICKS

def kicked_sine(shape, charge=1e-15, kicks=24, spacing=6, frequency=3.6e9, steps=200):
    """sin(2 pi f t + phi) whose phase jumps by charge h(x) at each kick, x being the phase
    of the sine at the kick, measured from its rising zero crossing. The phase steps at once,
    so no kick is put within a few samples of a crossing, where a ring's node moves smoothly."""
    period = 1 / frequency
    times = np.array([4.32 * period + k * (spacing + 1 / kicks) * period for k in range(kicks)])
    time = np.arange(0, times[-1] + (spacing + 2) * period, period / steps)
    phase = 2 * np.pi * frequency * time
    jump = 0.0
    for kick in times:
        x = (2 * np.pi * frequency * kick + jump) % (2 * np.pi)
        jump += charge * shape(x)
        phase[time >= kick] += charge * shape(x)
    return time, np.sin(phase), times


def test_isf_of_a_known_shape():
    def shape(x):
        return 2e13 * np.sin(x) + 0.5e13 * np.cos(2 * x) + 0.3e13

    time, signal, kicks = kicked_sine(shape)
    phases, values = isf.sensitivity(time, signal, kicks, 1e-15)
    assert np.allclose(values, shape(phases), atol=0.01e13)
    coefficients = isf.fourier_fit(phases, values, 3)
    rms, dc = isf.rms_and_dc(coefficients)
    assert dc == pytest.approx(0.3e13, abs=0.01e13)
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + 2 ** 2 / 2 + 0.5 ** 2 / 2) * 1e13, rel=0.01)


def test_isf_sign_an_advance_is_positive():
    time, signal, kicks = kicked_sine(lambda x: np.full_like(np.asarray(x, dtype=float), 1e13))
    _, values = isf.sensitivity(time, signal, kicks, 1e-15)
    assert np.all(values > 0.99e13) and np.all(values < 1.01e13)


def test_isf_rms_and_dc_of_a_series():
    rms, dc = isf.rms_and_dc(np.array([3.0, 0.0, 4.0]))
    assert dc == 3.0
    assert rms == pytest.approx(math.sqrt(17))


def test_isf_needs_crossings_around_each_kick():
    time, signal, kicks = kicked_sine(lambda x: 0 * x)
    with pytest.raises(isf.IsfError):
        isf.sensitivity(time, signal, np.append(kicks, time[-1] - 1e-12), 1e-15)
    with pytest.raises(isf.IsfError):
        isf.sensitivity(time, signal, kicks, 0)
    with pytest.raises(isf.IsfError):
        isf.fourier_fit(np.zeros(5), np.zeros(5), 3)


# NOISE FILES

def test_noise_file_white_and_low_parts(cases):
    frequency, spectra = noise.read_spectra(cases / "jitter_noise_node.txt", ["inoise_spectrum"])
    offset = np.array([1e4, 1e5, 1e6])
    white, low = noise.split(frequency, spectra["inoise_spectrum"], CARRIER, offset)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert low == pytest.approx(1e-22 * 1e5 / offset, rel=0.02)
    assert noise.corner_frequency(offset, white, low) == 1e5


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "jitter_noise_cut.txt", "jitter_noise_header.txt",
                                  "jitter_noise_abort.txt", "jitter_noise_missing.txt"])
def test_bad_noise_file_fails(cases, name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(cases / name, ["inoise_spectrum"])


def test_noise_that_does_not_reach_the_carrier_fails(cases):
    frequency, spectra = noise.read_spectra(cases / "jitter_noise_node.txt", ["inoise_spectrum"])
    with pytest.raises(noise.NoiseError):
        noise.split(frequency[:-2], spectra["inoise_spectrum"][:-2], CARRIER, np.array([1e4]))


def test_corner_frequency_in_both_orders():
    offset = np.array([1e4, 1e5, 1e6])
    assert noise.corner_frequency(offset, 1.0, np.array([5.0, 0.5, 0.1])) == 1e5
    assert noise.corner_frequency(offset, 1.0, np.array([0.1, 0.5, 5.0])) == 1e4


# HAJIMIRI-LEE

def test_ring_phase_density_white():
    offset = np.array([1e6, 1e7])
    phases = 16
    result = phase_noise.ring_phase_density(offset, np.full(phases, 2e13), np.full(phases, 1e-22),
                                            np.zeros((phases, 2)))
    assert result == pytest.approx((2e13) ** 2 * 1e-22 / (2 * np.pi * offset) ** 2)


def test_low_frequency_noise_folds_in_through_the_dc_of_the_isf():
    offset = np.array([1e6])
    x = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    low = np.full((64, 1), 1e-20)
    odd = phase_noise.ring_phase_density(offset, 1e13 * np.sin(x), np.zeros(64), low)
    assert odd[0] == pytest.approx(0, abs=1e-30)
    shifted = phase_noise.ring_phase_density(offset, 1e13 * (np.sin(x) + 0.5), np.zeros(64), low)
    assert shifted[0] == pytest.approx((0.5e13) ** 2 * 1e-20 / (2 * np.pi * 1e6) ** 2, rel=1e-6)


def test_white_noise_where_the_isf_is_large_counts_more():
    x = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    shape = np.where(x < np.pi, 2e13, 1e13)
    noisy_first = np.where(x < np.pi, 1e-22, 0.0)
    noisy_second = np.where(x < np.pi, 0.0, 1e-22)
    low = np.zeros((8, 1))
    first = phase_noise.ring_phase_density(np.array([1e6]), shape, noisy_first, low)[0]
    second = phase_noise.ring_phase_density(np.array([1e6]), shape, noisy_second, low)[0]
    assert first == pytest.approx(4 * second)


def test_ring_phase_density_needs_matching_grids():
    with pytest.raises(phase_noise.BudgetError):
        phase_noise.ring_phase_density(np.array([1e6]), np.ones(8), np.ones(7), np.zeros((8, 1)))
    with pytest.raises(phase_noise.BudgetError):
        phase_noise.ring_phase_density(np.array([1e6]), np.ones(8), -np.ones(8), np.zeros((8, 1)))


# SUPPLY

def test_supply_peak_jitter_closed_form():
    # 100 MHz/V, 20 mV at 10 MHz: 0.2 rad of phase, 8.84 ps at 3.6 GHz, unchanged by the sign
    peak = phase_noise.supply_peak_jitter(100e6, 20e-3, 10e6, CARRIER, 1.0)
    assert peak == pytest.approx(0.2 / (2 * math.pi * CARRIER), rel=1e-9)
    assert phase_noise.supply_peak_jitter(-100e6, 20e-3, 10e6, CARRIER, 0.5) == pytest.approx(peak / 2)


def test_half_wave_fit_fills_a_gap_and_keeps_the_dc():
    def shape(x):
        return 2e13 * np.sin(x) + 0.6e13 * np.cos(3 * x) + 0.2e13

    # kicks only over the first half of the cycle
    phases = np.linspace(0.1, 3.0, 12)
    coefficients = isf.half_wave_fit(phases, shape(phases), 5)
    x = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(isf.evaluate(coefficients, x), shape(x), atol=0.01e13)
    rms, dc = isf.rms_and_dc(coefficients)
    assert dc == pytest.approx(0.2e13, rel=1e-3)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 2 ** 2 / 2 + 0.6 ** 2 / 2) * 1e13, rel=1e-3)
    with pytest.raises(isf.IsfError):
        isf.half_wave_fit(phases[:4], shape(phases[:4]), 5)


def test_a_blip_at_the_falling_crossing_adds_no_rising_crossing():
    time = np.linspace(0, 3e-9, 3001)
    signal = np.sin(2 * np.pi * 1e9 * time)
    # the signal falls through zero at 0.5 ns and is lifted back over it for 2 ps
    blip = (time > 1.5015e-9) & (time < 1.5035e-9)
    signal[blip] = 0.01
    assert len(isf.rising_crossings(time, signal)) == 3
    assert len(isf.rising_crossings(time, signal, hysteresis=0.1)) == 2
