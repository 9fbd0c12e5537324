"""Impulse sensitivity function of the ring from charge kicks in one transient."""

import math

import numpy as np


class IsfError(Exception):
    pass


def rising_crossings(time, signal, hysteresis=0.0):
    """Times at which signal rises through zero, by linear interpolation. A crossing counts only
    once the signal has been below -hysteresis since the last one, so that a kick at the
    falling crossing, which can lift the signal back over zero for a moment, adds none."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise IsfError("time and signal must be equal, one-dimensional and longer than one point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise IsfError("time or signal is not finite")
    if np.any(np.diff(time) <= 0):
        raise IsfError("time does not rise")
    candidates = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    lows = np.nonzero(signal < -hysteresis)[0]
    kept, last = [], -1
    for index in candidates:
        # armed if the signal went below -hysteresis after the last kept crossing
        position = np.searchsorted(lows, last + 1)
        if position < len(lows) and lows[position] <= index:
            kept.append(index)
            last = index
    index = np.array(kept, dtype=int)
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_shift(crossings, before, after, settle=2, span=3):
    """Time shift of the crossings after a kick that lies between crossings[before] and
    crossings[before + 1].

    One line with a common period is fitted to span crossings up to the kick and to span
    crossings from settle cycles after it, with a step between the two groups. The step is
    the shift (positive when the kick delays the ring). Returns (shift_s, period_s).
    """
    first = before - span + 1
    last = before + settle + span
    if first < 0 or last >= len(crossings):
        raise IsfError("too few crossings around a kick")
    left = np.arange(first, before + 1)
    right = np.arange(before + 1 + settle, last + 1)
    if after is not None and before + 1 + settle + span - 1 >= after:
        raise IsfError("the next kick comes before the crossings that read this one")
    cycles = np.concatenate([left, right]).astype(float)
    step = np.concatenate([np.zeros(len(left)), np.ones(len(right))])
    matrix = np.column_stack([np.ones_like(cycles), cycles, step])
    solution, *_ = np.linalg.lstsq(matrix, crossings[cycles.astype(int)], rcond=None)
    return float(solution[2]), float(solution[1])


def sensitivity(time, signal, kick_times, charge, width=0.0, hysteresis=0.0):
    """Phase shift per unit charge (rad/C) and the phase (rad, 0 at the rising crossing) of
    every kick of the given width. A delay is a negative phase shift. A crossing during a kick
    counts as after it, since the kick moves it."""
    if not charge > 0:
        raise IsfError("the kick charge must be positive")
    crossings = rising_crossings(time, signal, hysteresis)
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    slots = np.searchsorted(crossings, kick_times - width / 2) - 1
    if len(kick_times) == 0 or np.any(slots < 0):
        raise IsfError("a kick comes before the first crossing")
    phases, values = [], []
    for number, (kick, slot) in enumerate(zip(kick_times, slots)):
        following = slots[number + 1] if number + 1 < len(slots) else None
        shift, period = kick_shift(crossings, slot, following)
        phases.append(2 * math.pi * (kick - crossings[slot]) / period)
        values.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(values)


def fourier_fit(phases, values, harmonics):
    """Coefficients (a0, a1, b1, a2, b2, ...) of the least-squares Fourier series."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 * harmonics + 2:
        raise IsfError(f"{len(phases)} kicks cannot fix {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), np.asarray(values, dtype=float), rcond=None)
    return coefficients


def evaluate(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    total = np.full_like(phases, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * k - 1] * np.cos(k * phases) + coefficients[2 * k] * np.sin(k * phases)
    return total


def rms_and_dc(coefficients):
    """Gamma_rms and Gamma_dc of the fitted series, in the fit's units."""
    dc = float(coefficients[0])
    return math.sqrt(dc ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2))), dc


def half_wave_fit(phases, values, harmonics):
    """Series of a differential ring's ISF, whose waveform repeats inverted half a cycle later,
    so that h(x + pi) = -h(x) apart from a small dc term.

    Each kick also stands for the opposite kick half a cycle on, which fills a gap that the kicks
    leave in the cycle. The odd harmonics up to harmonics and the dc term (Gamma_dc) are fitted
    together to both sets, the dc term with its sign turned for the opposite kicks.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    orders = list(range(1, harmonics + 1, 2))
    if len(phases) < len(orders) + 2:
        raise IsfError(f"{len(phases)} kicks cannot fix {harmonics} harmonics")
    both = np.concatenate([phases, (phases + math.pi) % (2 * math.pi)])
    signed = np.concatenate([values, -values])
    columns = [np.concatenate([np.ones_like(phases), -np.ones_like(phases)])]
    for k in orders:
        columns += [np.cos(k * both), np.sin(k * both)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signed, rcond=None)
    coefficients = np.zeros(2 * harmonics + 1)
    coefficients[0] = solution[0]
    for index, k in enumerate(orders):
        coefficients[2 * k - 1], coefficients[2 * k] = solution[1 + 2 * index], solution[2 + 2 * index]
    return coefficients
