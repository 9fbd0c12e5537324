"""Band overlap and trim step figures of the ring oscillator."""

import numpy as np


def _frequencies(values, name, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if len(values) < least:
        raise ValueError(f"{name} has {len(values)} entries, need {least}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} must hold positive finite frequencies")
    return values


def overlap_pct(f_bottom, f_top):
    """Overlap of band k with band k+1 in %: f_top[k] / f_bottom[k+1] - 1.

    f_bottom[k] and f_top[k] are band k's frequencies at the low and high
    control-voltage limits, bands in order of rising frequency.
    """
    f_bottom = _frequencies(f_bottom, "f_bottom", 2)
    f_top = _frequencies(f_top, "f_top", 2)
    if len(f_bottom) != len(f_top):
        raise ValueError(f"{len(f_bottom)} bottom and {len(f_top)} top frequencies")
    return [float(x) for x in (f_top[:-1] / f_bottom[1:] - 1.0) * 100.0]


def overlap_min_pct(f_bottom, f_top):
    return min(overlap_pct(f_bottom, f_top))


def trim_steps_pct(freqs):
    """Steps f[i+1] / f[i] - 1 in % between consecutive trim codes."""
    freqs = _frequencies(freqs, "freqs", 2)
    return [float(x) for x in (freqs[1:] / freqs[:-1] - 1.0) * 100.0]


def trim_lsb_max_pct(freqs):
    return max(trim_steps_pct(freqs))


def trim_step_min_pct(freqs):
    """Smallest step in %, negative for a non-monotonic trim."""
    return min(trim_steps_pct(freqs))
