"""Spur level of a clock waveform."""

import numpy as np

# 4-term Blackman-Harris, -92 dB sidelobes
_WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)


def _window(count):
    phase = 2.0 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = _WINDOW
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def _record(t, v):
    """t and v as float arrays, checked to be one record: equal length, finite, t increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v must be one-dimensional, of equal length, 2 samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t does not strictly increase")
    return t, v


def _line_amplitudes(t, v, frequencies, t_span):
    """Amplitudes of sine lines at the given frequencies over the last
    t_span of the record.

    The record is resampled linearly onto a uniform grid, weighted by a
    4-term Blackman-Harris window, and fitted by least squares with a DC
    term plus a cosine and sine per frequency. A fit at known frequencies
    removes the leakage between the listed lines, which a plain DFT
    read-out does not when they sit only a few bins apart.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    t_stop = t[-1]
    t_begin = t_stop - t_span

    # SAMPLING CHECK
    inside = np.flatnonzero(t >= t_begin)
    first = max(inside[0] - 1, 0)
    largest_step = np.max(np.diff(t[first:]))
    if largest_step > 1.0 / (8.0 * frequencies.max()):
        raise ValueError(
            f"time step up to {largest_step:.3g} s, too coarse for "
            f"{frequencies.max():.4g} Hz (need 8 samples a period)")

    # UNIFORM GRID
    count = int(np.ceil(t_span * 32.0 * frequencies.max()))
    count = max(count, len(inside))
    index = np.arange(count)
    weight = _window(count)

    # WEIGHTED LEAST SQUARES
    # Normal equations summed in chunks, so that a long record does not
    # build a matrix of count rows. The basis stays well conditioned
    # because spur_dbc keeps the lines at least 3 bins apart.
    size = 1 + 2 * len(frequencies)
    gram = np.zeros((size, size))
    projection = np.zeros(size)
    for first in range(0, count, 1 << 16):
        chunk = index[first:first + (1 << 16)]
        offset = t_span * chunk / count
        samples = np.interp(t_begin + offset, t, v)
        phase = 2.0 * np.pi * np.outer(offset, frequencies)
        basis = np.empty((len(chunk), size))
        basis[:, 0] = 1.0
        basis[:, 1::2] = np.cos(phase)
        basis[:, 2::2] = np.sin(phase)
        basis *= weight[chunk, None]
        gram += basis.T @ basis
        projection += basis.T @ (samples * weight[chunk])
    solution = np.linalg.solve(gram, projection)
    return np.hypot(solution[1::2], solution[2::2])


def spur_dbc(t, v, f_carrier, f_offset):
    """Larger of the lines at f_carrier + f_offset and f_carrier - f_offset
    relative to the carrier line, in dBc.

    Uses the last whole number of offset periods in the record, at least
    3. The lines at f_carrier +- 2 f_offset are fitted as well, so that
    they do not leak into the measured pair. A spur 60 dB down is resolved
    from 3 offset periods on. f_offset must be below half of f_carrier,
    and the carrier line must hold at least 30% of the waveform's AC
    amplitude (a wrong f_carrier or a dead node raises).
    """
    t, v = _record(t, v)
    if not (f_carrier > 0 and f_offset > 0):
        raise ValueError("f_carrier and f_offset must be positive")
    if f_offset >= f_carrier / 2:
        raise ValueError("f_offset must be below f_carrier / 2")

    periods = int(np.floor((t[-1] - t[0]) * f_offset * (1 + 1e-9)))
    if periods < 3:
        raise ValueError(
            f"record holds {(t[-1] - t[0]) * f_offset:.3g} offset periods, need 3")

    lines = [f_carrier, f_carrier - f_offset, f_carrier + f_offset]
    lines += [f for f in (f_carrier - 2 * f_offset, f_carrier + 2 * f_offset) if f >= f_offset]
    t_span = periods / f_offset
    amplitude = _line_amplitudes(t, v, lines, t_span)
    swing = np.sqrt(2) * np.std(v[t >= t[-1] - t_span])
    if not amplitude[0] > 0.3 * swing:
        raise ValueError(
            f"carrier line at {f_carrier:.6g} Hz is {amplitude[0]:.3g}, "
            f"waveform AC amplitude {swing:.3g}: no carrier there")
    return float(20.0 * np.log10(max(amplitude[1], amplitude[2]) / amplitude[0]))


FLAT_V2 = 1e-9   # mean square AC below which a record counts as flat


def harmonics(t, v, frequency, count, periods):
    """Mean and harmonics 1 to count of a periodic waveform over its last whole periods.

    The record's last `periods` periods of `frequency` are resampled linearly onto 64 points a
    period of the highest harmonic, and the DFT bins at multiples of `periods` are read. Returns
    (mean, c) with c[k - 1] complex, so that v(t) = mean + sum of Re(c[k - 1] exp(j 2 pi k f t)),
    with t from 0 s. Raises for a record shorter than the window, a step coarser than 6 points a
    period of the highest harmonic, or a frequency that leaves under half the waveform's AC power
    in the harmonics (a wrong frequency smears the lines). A record with under 32 uV rms of AC
    (FLAT_V2) is flat: its lines are read as they are, all near zero.
    """
    t, v = _record(t, v)
    if not (frequency > 0 and count >= 1 and periods >= 1):
        raise ValueError("frequency, count and periods must be positive")
    t_span = periods / frequency
    t_begin = t[-1] - t_span
    if t_begin < t[0]:
        raise ValueError(f"record holds {(t[-1] - t[0]) * frequency:.3g} periods, need {periods}")
    inside = np.flatnonzero(t >= t_begin)
    largest_step = np.max(np.diff(t[max(inside[0] - 1, 0):]))
    if largest_step > 1.0 / (6.0 * count * frequency):
        raise ValueError(f"time step up to {largest_step:.3g} s, too coarse for harmonic {count}")

    points = 64 * count * periods
    grid = t_begin + t_span * np.arange(points) / points
    samples = np.interp(grid, t, v)
    spectrum = np.fft.rfft(samples) / points
    mean = float(spectrum[0].real)
    lines = 2.0 * spectrum[periods * np.arange(1, count + 1)]
    # Referred to t = 0 s rather than to the window's start.
    lines = lines * np.exp(-2j * np.pi * frequency * np.arange(1, count + 1) * t_begin)
    ac_power = np.mean((samples - mean) ** 2)
    if ac_power > FLAT_V2 and not np.sum(np.abs(lines) ** 2) / 2 > 0.5 * ac_power:
        raise ValueError(f"the harmonics of {frequency:.6g} Hz hold under half the AC power")
    return mean, lines
