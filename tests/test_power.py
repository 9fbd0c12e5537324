import numpy as np
import pytest

from measure import power


def test_constant_current(irregular_time):
    t = irregular_time(10e-9, 5e-12)
    i = np.full_like(t, -2e-3)
    assert power.average_mw(t, i, 1.2, 1e-9, 9e-9) == pytest.approx(2.4, rel=1e-9)


def test_absorbing_source_is_negative():
    t = np.linspace(0, 1e-9, 11)
    assert power.average_mw(t, np.full_like(t, 1e-3), 2.5, 0, 1e-9) == pytest.approx(-2.5)


def test_pulse_current():
    # 10 mA pulses of 2 ns area-width every 10 ns, 20 ps edges
    t = np.array([0.0, 1.0, 1.02, 3.0, 3.02, 11.0, 11.02, 13.0, 13.02, 20.0]) * 1e-9
    i = -np.array([0.0, 0.0, 10.0, 10.0, 0.0, 0.0, 10.0, 10.0, 0.0, 0.0]) * 1e-3
    expected = 2.5 * 10e-3 * 2e-9 * 2 / 20e-9 * 1e3
    assert power.average_mw(t, i, 2.5, 0.0, 20e-9) == pytest.approx(expected, rel=1e-9)
    # window ends cut the second pulse at its middle
    expected = 2.5 * 10e-3 * (2e-9 + 1e-9) / 11.01e-9 * 1e3
    assert power.average_mw(t, i, 2.5, 1e-9, 12.01e-9) == pytest.approx(expected, rel=1e-6)


def test_voltage_waveform():
    t = np.linspace(0, 1e-9, 101)
    assert power.average_mw(t, np.full_like(t, -1e-3), np.full_like(t, 1.26), 0, 1e-9) == pytest.approx(1.26)


@pytest.mark.parametrize("t_start, t_stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_bad_window_raises(t_start, t_stop):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        power.average_mw(t, np.full_like(t, -1e-3), 1.2, t_start, t_stop)


def test_bad_waveform_raises():
    t = np.linspace(0, 10e-9, 101)
    i = np.full_like(t, -1e-3)
    with pytest.raises(ValueError):
        power.average_mw(t, i[:-1], 1.2, 0, 5e-9)
    i[3] = np.nan
    with pytest.raises(ValueError):
        power.average_mw(t, i, 1.2, 0, 5e-9)
