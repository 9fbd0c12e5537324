"""Edge, frequency, duty and phase measurements on clock waveforms."""

import numpy as np


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} samples, v has {len(v)}")
    if len(t) < 2:
        raise ValueError("need at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t does not strictly increase")
    return t, v


def _crossing_index(v, level, edge):
    """Index of the sample before each crossing; a sample exactly at level counts as high."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"unknown edge {edge!r}, use 'rise' or 'fall'")
    high = v >= level
    if edge == "rise":
        return np.flatnonzero(~high[:-1] & high[1:])
    return np.flatnonzero(high[:-1] & ~high[1:])


def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times where v crosses level.

    A sample exactly at level counts as high, so a wave that touches level
    and turns back gives no crossing.
    """
    t, v = _waveform(t, v)
    index = _crossing_index(v, level, edge)
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cubic_crossings(t, v, level, edge="rise"):
    """Crossing times from the cubic through the two samples either side of each crossing.

    A straight line between two samples misplaces a crossing on a curved edge by an amount that
    changes with where the samples fall, which scatters a frequency counted over a few periods.
    A crossing next to either end of the record keeps its linear time.
    """
    times = crossings(t, v, level, edge)
    t, v = _waveform(t, v)
    index = _crossing_index(v, level, edge)
    for number, sample in enumerate(index):
        if sample < 1 or sample + 2 >= len(t):
            continue
        span = t[sample + 1] - t[sample]
        x = (t[sample - 1:sample + 3] - t[sample]) / span
        coefficients = np.polyfit(x, v[sample - 1:sample + 3] - level, 3)
        roots = np.roots(coefficients)
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        if len(inside) == 1:
            times[number] = t[sample] + inside[0] * span
    return times


def frequency_between(t, v, level, t_from, t_to):
    """Mean frequency over exactly t_from to t_to from the rises timed by cubic_crossings, with the
    count interpolated linearly inside the periods at both ends. A rise that moves across an end
    then changes the result smoothly instead of adding or dropping a whole period."""
    if not t_to > t_from:
        raise ValueError("t_to must lie after t_from")
    rises = cubic_crossings(t, v, level, "rise")
    if len(rises) < 2 or rises[0] > t_from or rises[-1] < t_to:
        raise ValueError(f"rises do not span {t_from:.4g} to {t_to:.4g} s")
    count = np.interp([t_from, t_to], rises, np.arange(len(rises)))
    return float((count[1] - count[0]) / (t_to - t_from))


def _rises_after(t, v, level, t_start, periods):
    rises = crossings(t, v, level, "rise")
    if t_start is not None:
        rises = rises[rises >= t_start]
    if len(rises) < periods + 1:
        raise ValueError(
            f"{max(len(rises) - 1, 0)} whole periods after t_start, need {periods}")
    return rises


def frequency(t, v, level, t_start=None):
    """Frequency in Hz from the whole periods between the first and last
    rising crossing at or after t_start. Needs 2 whole periods."""
    rises = _rises_after(t, v, level, t_start, 2)
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(t, v, level, t_start=None):
    """Mean duty cycle in % over the whole periods (rise to next rise)
    after t_start. Needs 2 whole periods, each with exactly one fall."""
    rises = _rises_after(t, v, level, t_start, 2)
    falls = crossings(t, v, level, "fall")
    position = np.searchsorted(falls, rises)
    if np.any(np.diff(position) != 1) or position[-2] >= len(falls):
        raise ValueError("a period does not hold exactly one falling crossing")
    high = falls[position[:-1]] - rises[:-1]
    period = np.diff(rises)
    return float(np.mean(high / period) * 100.0)


def phase_deg(t, a, b, level, t_start=None):
    """Phase of b after a in degrees, 0 to 360.

    Each rising edge of b inside a whole period of a (after t_start) gives
    the delay from the preceding rise of a over that period. The values
    are averaged as unit vectors so that a phase near 0/360 does not
    average to 180. Raises if a and b differ in frequency by more than 1%.
    """
    t, a = _waveform(t, a)
    t, b = _waveform(t, b)
    frequency_a = frequency(t, a, level, t_start)
    frequency_b = frequency(t, b, level, t_start)
    if abs(frequency_b / frequency_a - 1.0) > 0.01:
        raise ValueError(
            f"a at {frequency_a:.6g} Hz and b at {frequency_b:.6g} Hz differ by more than 1%")

    rises_a = _rises_after(t, a, level, t_start, 2)
    rises_b = crossings(t, b, level, "rise")
    rises_b = rises_b[(rises_b >= rises_a[0]) & (rises_b < rises_a[-1])]
    if len(rises_b) == 0:
        raise ValueError("no rising edge of b inside a whole period of a")
    previous = np.searchsorted(rises_a, rises_b, side="right") - 1
    period = rises_a[previous + 1] - rises_a[previous]
    angle = 2.0 * np.pi * (rises_b - rises_a[previous]) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float(np.degrees(mean) % 360.0)


def edge_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge minus the
    reference edge, in the units given (positive: feedback lags)."""
    ref = np.asarray(ref_edges, dtype=float).ravel()
    fb = np.sort(np.asarray(fb_edges, dtype=float).ravel())
    if len(ref) == 0 or len(fb) == 0:
        raise ValueError("empty edge list")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise ValueError("edge list holds a non-finite value")
    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref),
                       fb[before], fb[after])
    return nearest - ref
