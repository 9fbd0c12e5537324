"""Noise spectra from ngspice .noise runs, split into white and flicker parts."""

import math
import pathlib

import numpy as np


class NoiseError(Exception):
    pass


def read_spectra(path, names):
    """{name: density} and the frequencies of a wrdata file of a .noise run. Densities are
    ngspice's, per root hertz. Every point must be finite and positive, and the frequencies rise."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: no spectrum")
    header, rows = lines[0], lines[1:]
    if header[0] != "frequency" or any(name not in header for name in names):
        raise NoiseError(f"{path}: header {' '.join(header)} lacks frequency or {', '.join(names)}")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise NoiseError(f"{path}: not a number in the data") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise NoiseError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)) or np.any(data <= 0):
        raise NoiseError(f"{path}: a density or frequency that is not finite and positive")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    return frequency, {name: data[:, header.index(name)] for name in names}


def split(frequency, density, carrier, offset):
    """White and low-frequency parts of a node's noise power density (unit squared per hertz).

    The white part is the density at the carrier, which the ring's harmonics fold down to its
    sidebands. The low-frequency part is what the density at each offset (flicker, and the
    bias lines' noise below their poles) holds above that, and is never negative.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    offset = np.asarray(offset, dtype=float)
    if frequency[0] > offset[0] or frequency[-1] < max(carrier, offset[-1]):
        raise NoiseError(f"the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                         f"{offset[0]:g} Hz to the carrier")
    white = float(np.exp(np.interp(math.log(carrier), np.log(frequency), np.log(power))))
    at_offset = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(power)))
    return white, np.maximum(at_offset - white, 0.0)


def corner_frequency(offset, white, low):
    """Lowest offset at which the low-frequency part has fallen to the white part, or the
    highest offset if it never does."""
    below = np.nonzero(np.asarray(low) <= white)[0]
    return float(offset[below[0]]) if len(below) else float(offset[-1])
