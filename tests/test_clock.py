import numpy as np
import pytest

from measure import clock


def square(t, frequency, duty, edge=10e-12, delay=0.0):
    """Clock between 0 and 1 with linear edges, crossing 0.5 upward at delay + edge / 2."""
    period = 1.0 / frequency
    high = duty * period
    phase = np.mod(t - delay, period)
    return np.interp(phase, [0.0, edge, high, high + edge, period], [0.0, 1.0, 1.0, 0.0, 0.0])


# CROSSINGS

def test_crossings_rise_and_fall(irregular_time):
    t = irregular_time(3e-9, 10e-12)
    v = np.sin(2 * np.pi * 1e9 * t + 0.1)
    rises = clock.crossings(t, v, 0.0, "rise")
    falls = clock.crossings(t, v, 0.0, "fall")
    shift = 0.1 / (2 * np.pi * 1e9)
    np.testing.assert_allclose(rises, np.array([1e-9, 2e-9, 3e-9]) - shift, atol=0.05e-12)
    np.testing.assert_allclose(falls, np.array([0.5e-9, 1.5e-9, 2.5e-9]) - shift, atol=0.05e-12)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert clock.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert clock.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0], [0.0, 1.0], "up"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
])
def test_crossings_bad_input_raises(t, v, edge):
    with pytest.raises(ValueError):
        clock.crossings(t, v, 0.5, edge)


def test_cubic_crossings_follow_a_curved_edge():
    # 4 ps samples on a 3.6 GHz sine crossed halfway up, where the edge is curved
    t = np.arange(0, 2e-9, 4e-12) + 1.3e-12
    v = np.sin(2 * np.pi * 3.6e9 * t)
    exact = (np.arange(8) + np.arcsin(0.5) / (2 * np.pi)) / 3.6e9
    linear = clock.crossings(t, v, 0.5, "rise")
    cubic = clock.cubic_crossings(t, v, 0.5, "rise")
    assert len(cubic) == len(linear) == len(exact)
    assert np.max(np.abs(linear - exact)) > 0.02e-12
    assert np.max(np.abs(cubic - exact)) < np.max(np.abs(linear - exact)) / 20
    falls = (np.arange(1, 8) - 0.5 - np.arcsin(0.5) / (2 * np.pi)) / 3.6e9
    np.testing.assert_allclose(clock.cubic_crossings(t, v, 0.5, "fall"), falls[falls < t[-1]], atol=0.005e-12)


def test_cubic_crossings_keep_linear_times_at_the_ends():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert clock.cubic_crossings(t, v, 0.25, "rise") == pytest.approx([0.25])


def test_frequency_between_is_smooth_in_the_window():
    t = np.arange(0, 3e-9, 4e-12)
    values = []
    for delay in np.linspace(0, 1 / 3.6e9, 7):
        v = np.sin(2 * np.pi * 3.6e9 * (t - delay + 0.005 * t ** 2 / 3e-9))
        values.append(clock.frequency_between(t, v, 0.0, 1e-9, 2e-9))
    # 3.6 GHz rising by 1% over 3 ns: the mean over 1 to 2 ns whatever the phase
    np.testing.assert_allclose(values, 3.6e9 * 1.005, rtol=5e-5)
    with pytest.raises(ValueError):
        clock.frequency_between(t, np.sin(2 * np.pi * 3.6e9 * t), 0.0, 1e-9, 2.99e-9)


# FREQUENCY

def test_frequency_of_sine_on_irregular_grid(irregular_time):
    t = irregular_time(5e-9, 1 / 3.6e9 / 50)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * 3.6e9 * t)
    assert clock.frequency(t, v, 0.6) == pytest.approx(3.6e9, rel=1e-4)


def test_frequency_after_t_start(irregular_time):
    t = irregular_time(20e-9, 5e-12)
    phase = np.where(t < 10e-9, 2 * np.pi * 1e9 * t, 2 * np.pi * (10.0 + 2e9 * (t - 10e-9)))
    v = np.sin(phase)
    assert clock.frequency(t, v, 0.0, t_start=10.2e-9) == pytest.approx(2e9, rel=1e-4)


def test_frequency_needs_two_periods(irregular_time):
    t = irregular_time(1.9e-9, 10e-12)
    v = np.sin(2 * np.pi * 1e9 * t - 0.5)
    with pytest.raises(ValueError):
        clock.frequency(t, v, 0.0)
    with pytest.raises(ValueError):
        clock.frequency(t, np.zeros_like(t), 0.5)


# DUTY

def test_duty_30_and_complement_70(irregular_time):
    t = irregular_time(10e-9, 2e-12)
    v = square(t, 1e9, 0.3)
    assert clock.duty(t, v, 0.5) == pytest.approx(30.0, abs=0.05)
    assert clock.duty(t, 1 - v, 0.5) == pytest.approx(70.0, abs=0.05)


def test_duty_after_t_start(irregular_time):
    t = irregular_time(20e-9, 2e-12)
    v = np.where(t < 10e-9, square(t, 1e9, 0.5), square(t, 1e9, 0.3))
    assert clock.duty(t, v, 0.5, t_start=10e-9) == pytest.approx(30.0, abs=0.05)
    assert clock.duty(t, v, 0.5) == pytest.approx((10 * 50 + 9 * 30) / 19, abs=0.05)


def test_duty_needs_two_periods(irregular_time):
    t = irregular_time(1.5e-9, 2e-12)
    with pytest.raises(ValueError):
        clock.duty(t, square(t, 1e9, 0.5, delay=0.2e-9), 0.5)


# PHASE

def test_phase_quarter_period_is_90(irregular_time):
    t = irregular_time(10e-9, 2e-12)
    a = np.sin(2 * np.pi * 1.5e9 * t)
    b = np.sin(2 * np.pi * 1.5e9 * (t - 0.25 / 1.5e9))
    assert clock.phase_deg(t, a, b, 0.0) == pytest.approx(90.0, abs=0.05)
    assert clock.phase_deg(t, b, a, 0.0) == pytest.approx(270.0, abs=0.05)


def test_phase_after_t_start(irregular_time):
    t = irregular_time(20e-9, 2e-12)
    a = np.sin(2 * np.pi * 1e9 * t)
    delay = np.where(t < 10e-9, 0.5e-9, 0.125e-9)
    b = np.sin(2 * np.pi * 1e9 * (t - delay))
    assert clock.phase_deg(t, a, b, 0.0, t_start=10.3e-9) == pytest.approx(45.0, abs=0.05)


def test_phase_near_zero_does_not_average_to_180(irregular_time):
    t = irregular_time(20e-9, 2e-12)
    a = np.sin(2 * np.pi * 1e9 * t)
    # b alternates between 2 degrees late and 2 degrees early
    wobble = np.radians(2.0) * np.sign(np.sin(np.pi * 1e9 * t + 0.3))
    b = np.sin(2 * np.pi * 1e9 * t - wobble)
    phase = clock.phase_deg(t, a, b, 0.0)
    assert min(phase, 360 - phase) < 0.5


def test_phase_rejects_different_frequencies(irregular_time):
    t = irregular_time(10e-9, 2e-12)
    a = np.sin(2 * np.pi * 1e9 * t)
    b = np.sin(2 * np.pi * 1.02e9 * t)
    with pytest.raises(ValueError):
        clock.phase_deg(t, a, b, 0.0)


# EDGE ERRORS

def test_edge_errors_sign():
    ref = np.array([1.0, 2.0, 3.0]) * 1e-9
    late = ref + 20e-12
    early = ref - 30e-12
    np.testing.assert_allclose(clock.edge_errors(ref, late), [20e-12] * 3, rtol=1e-6)
    np.testing.assert_allclose(clock.edge_errors(ref, early), [-30e-12] * 3, rtol=1e-6)


def test_edge_errors_pairs_nearest():
    ref = [10.0, 20.0, 30.0]
    fb = [2.0, 19.0, 26.0, 33.0]
    np.testing.assert_allclose(clock.edge_errors(ref, fb), [-8.0, -1.0, 3.0])


@pytest.mark.parametrize("ref, fb", [([], [1.0]), ([1.0], []), ([np.nan], [1.0])])
def test_edge_errors_bad_input_raises(ref, fb):
    with pytest.raises(ValueError):
        clock.edge_errors(ref, fb)
