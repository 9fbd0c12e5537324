"""Phase noise of the ring (Hajimiri-Lee) and integration to rms jitter.

Densities are single-sided. S_phi is the phase density in rad^2/Hz and L = S_phi / 2.
"""

import math

import numpy as np


class BudgetError(Exception):
    pass


def ring_phase_density(offset, isf, white, low):
    """S_phi of the free-running ring at each offset (Hz) from the noise of one node.

    isf holds h(x), the phase shift per unit charge (rad/C), on a uniform grid of x over one
    cycle. white holds the node's white noise current density on the same grid (A^2/Hz) and low
    its low-frequency part, one row a phase and one column an offset. The source at phase x is
    then a stationary source times alpha(x). White noise folds in through the rms of h alpha
    (Gamma_rms) and low-frequency noise through its mean (Gamma_dc, the flicker upconversion):

        S_phi(f) = [mean(h^2 S_white) + mean(h sqrt(S_low(f)))^2] / (2 pi f)^2

    which is Hajimiri and Lee's L(f) = Gamma^2 i_n^2 / (2 q_max^2 (2 pi f)^2) with h = Gamma / q_max
    and L = S_phi / 2.
    """
    isf, white, low = (np.asarray(x, dtype=float) for x in (isf, white, low))
    offset = np.asarray(offset, dtype=float)
    if isf.ndim != 1 or len(isf) < 4 or white.shape != isf.shape:
        raise BudgetError("the ISF and the white noise must be given on the same grid of at least four phases")
    if low.shape != (len(isf), len(offset)):
        raise BudgetError("the low-frequency noise needs one row a phase and one column an offset")
    if np.any(white < 0) or np.any(low < 0):
        raise BudgetError("a negative noise density")
    white_term = float(np.mean(isf ** 2 * white))
    low_term = np.mean(isf[:, None] * np.sqrt(low), axis=0) ** 2
    return (white_term + low_term) / (2 * np.pi * offset) ** 2


def integrate(offset, density, low, high):
    """Integral of a density over offset from low to high, trapezoidal on log frequency."""
    offset = np.asarray(offset, dtype=float)
    density = np.asarray(density, dtype=float)
    if offset[0] > low * (1 + 1e-9) or offset[-1] < high * (1 - 1e-9):
        raise BudgetError(f"the grid {offset[0]:g} to {offset[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("a density that is negative or not finite")
    inside = (offset >= low * (1 - 1e-9)) & (offset <= high * (1 + 1e-9))
    f, s = offset[inside], density[inside]
    return float(np.trapezoid(s * f, np.log(f)))


def rms_jitter(offset, phase_density, carrier, low, high):
    """rms time jitter (s) of a carrier whose S_phi is given: sqrt(integral of S_phi) / (2 pi f0)."""
    return math.sqrt(integrate(offset, phase_density, low, high)) / (2 * math.pi * carrier)


def grid(low, high, per_decade=50):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * per_decade)) + 1)


def dbc(phase_density):
    return 10 * np.log10(np.asarray(phase_density) / 2)


def supply_peak_jitter(sensitivity, ripple, ripple_frequency, carrier, high_pass):
    """Peak time deviation (s) of the ring output for a sinusoidal supply ripple of amplitude
    ripple (V) at ripple_frequency, with the ring's supply sensitivity (Hz/V) and the loop's
    high-pass magnitude at that frequency: sensitivity ripple / (2 pi f0 fm) |1 / (1 + G)|."""
    return abs(sensitivity) * ripple / (2 * math.pi * carrier * ripple_frequency) * abs(high_pass)
