"""Small-signal model of the charge-pump PLL loop."""

import math

import numpy as np

_POINTS_PER_DECADE = 400


def _bisect(function, low, high, steps=80):
    # on log frequency, function(low) > 0 >= function(high)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def open_loop(frequency_hz, icp, kvco_hz_per_v, n_total, r1, c1, c2):
    """Phase-domain open-loop gain G at the given frequencies (Hz).

    G(s) = icp * Kvco * Z(s) / (n_total * s), with the filter R1 in series
    with C1 and C2 across, Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs))
    and Cs = C1 C2 / (C1 + C2).
    """
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    c_series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c_series))
    return icp * kvco_hz_per_v * impedance / (n_total * s)


def closed_loop(icp, kvco_hz_per_v, n_total, r1, c1, c2):
    """Closed-loop figures of the third-order loop.

    Returns bandwidth_hz (lowest frequency where |G / (1 + G)| falls to
    1/sqrt(2)), crossover_hz (|G| = 1), margin_deg (180 + phase of G at
    crossover) and peaking_db (largest |G / (1 + G)| in dB). Each is found
    on a log grid and refined by bisection on log frequency.
    """
    values = dict(icp=icp, kvco_hz_per_v=kvco_hz_per_v, n_total=n_total, r1=r1, c1=c1, c2=c2)
    for name, value in values.items():
        number = isinstance(value, (int, float, np.number)) and not isinstance(value, bool)
        if not (number and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r}, must be positive and finite")

    def gain(f):
        return open_loop(f, icp, kvco_hz_per_v, n_total, r1, c1, c2)

    def transfer(f):
        g = gain(f)
        return np.abs(g / (1 + g))

    # CROSSOVER
    # |G| falls monotonically, so start from the zero and widen until bracketed
    f_zero = 1.0 / (2 * math.pi * r1 * c1)
    low, high = f_zero, f_zero
    while abs(gain(low)) <= 1:
        low /= 10
    while abs(gain(high)) > 1:
        high *= 10
    crossover = _bisect(lambda f: abs(gain(f)) - 1, low, high)
    margin = 180.0 + math.degrees(np.angle(gain(crossover)))

    # GRID AROUND CROSSOVER
    decades = 8
    grid = crossover * np.logspace(-decades / 2, decades / 2, decades * _POINTS_PER_DECADE + 1)
    magnitude = transfer(grid)
    if magnitude[0] < 1 / math.sqrt(2) or magnitude[-1] >= 1 / math.sqrt(2):
        raise ValueError("closed-loop -3 dB point is not inside the search grid")

    # BANDWIDTH
    below = int(np.argmax(magnitude < 1 / math.sqrt(2)))
    bandwidth = _bisect(lambda f: transfer(f) - 1 / math.sqrt(2), grid[below - 1], grid[below])

    # PEAKING
    top = int(np.argmax(magnitude))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)]
    for _ in range(80):
        left = low * (high / low) ** (1 / 3)
        right = low * (high / low) ** (2 / 3)
        if transfer(left) < transfer(right):
            low = left
        else:
            high = right
    peak = max(float(transfer(math.sqrt(low * high))), float(magnitude[top]))

    return {
        "bandwidth_hz": float(bandwidth),
        "crossover_hz": float(crossover),
        "margin_deg": float(margin),
        "peaking_db": 20.0 * math.log10(peak),
    }
