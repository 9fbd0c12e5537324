"""Supply power from an ngspice source current."""

import numpy as np


def average_mw(t, i, volts, t_start, t_stop):
    """Average power in mW delivered by a supply over [t_start, t_stop].

    i is the source current as ngspice gives it (i(vvdd)), positive into
    the + terminal, so a supply that delivers power has negative i and
    gives a positive result. volts is the supply voltage, a number or a
    waveform on t. The integral is trapezoidal, with the window ends
    interpolated.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 2:
        raise ValueError("t and i must be one-dimensional, of equal length, 2 samples or more")
    volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i)) and np.all(np.isfinite(volts))):
        raise ValueError("t, i or volts holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t does not strictly increase")
    if not t_stop > t_start:
        raise ValueError(f"empty window {t_start} to {t_stop}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} lies outside t ({t[0]} to {t[-1]})")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    watts = -np.interp(times, t, volts * i)
    energy = np.sum((watts[1:] + watts[:-1]) * np.diff(times)) / 2
    return float(energy / (t_stop - t_start) * 1e3)
