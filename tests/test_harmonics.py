"""Tests of measure.spectrum.harmonics."""

import numpy as np
import pytest

from measure.spectrum import harmonics

F = 3.6e9


def record(step=2e-12, stop=12e-9, jitter=False):
    t = np.arange(0.0, stop, step)
    if jitter:
        # Uneven steps, as a transient run writes them.
        t = t + np.random.default_rng(3).uniform(0, 0.4, len(t)) * step
    return t


def wave(t):
    w = 2 * np.pi * F * t
    return 2.3 + 0.19 * np.cos(w) + 0.013 * np.cos(3 * w - 0.47) + 0.006 * np.cos(5 * w + 1.68)


@pytest.mark.parametrize("uneven", [False, True])
def test_known_lines(uneven):
    t = record(jitter=uneven)
    mean, lines = harmonics(t, wave(t), F, 7, 20)
    assert mean == pytest.approx(2.3, abs=2e-4)
    assert abs(lines[0]) == pytest.approx(0.19, rel=2e-3)
    assert np.angle(lines[0]) == pytest.approx(0.0, abs=2e-3)
    assert abs(lines[2]) == pytest.approx(0.013, rel=2e-2)
    assert np.angle(lines[2]) == pytest.approx(-0.47, abs=2e-2)
    assert abs(lines[4]) == pytest.approx(0.006, rel=5e-2)
    assert np.angle(lines[4]) == pytest.approx(1.68, abs=5e-2)
    assert abs(lines[1]) < 2e-4 and abs(lines[3]) < 2e-4


def test_sine_and_delay_sign():
    # A sine lags the cosine by 90 degrees, and a later wave has a more negative phase.
    t = record()
    _, lines = harmonics(t, np.sin(2 * np.pi * F * t), F, 1, 20)
    assert np.angle(lines[0]) == pytest.approx(-np.pi / 2, abs=2e-3)
    _, late = harmonics(t, np.cos(2 * np.pi * F * (t - 20e-12)), F, 1, 20)
    assert np.angle(late[0]) == pytest.approx(-2 * np.pi * F * 20e-12, abs=2e-3)


def test_wrong_frequency_fails():
    t = record()
    with pytest.raises(ValueError, match="AC power"):
        harmonics(t, wave(t), F * 1.37, 3, 20)


@pytest.mark.parametrize("args, message", [
    ((F, 7, 100), "periods"),            # longer than the record
    ((F, 30, 20), "too coarse"),         # 2 ps steps, 4.6 points a period of harmonic 30
    ((-F, 7, 20), "positive"),
])
def test_bad_requests_fail(args, message):
    t = record()
    with pytest.raises(ValueError, match=message):
        harmonics(t, wave(t), *args)


def test_garbled_record_fails():
    t = record()
    v = wave(t)
    v[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        harmonics(t, v, F, 7, 20)
    with pytest.raises(ValueError, match="increase"):
        harmonics(t[::-1], wave(t), F, 7, 20)


def test_flat_record_reads_zero_lines():
    t = record()
    mean, lines = harmonics(t, np.full_like(t, 2.3), F, 2, 20)
    assert mean == pytest.approx(2.3)
    assert np.all(np.abs(lines) < 1e-9)
