"""Phase transfer of the charge-pump loop from each noise source to the ring output."""

import math

import numpy as np


class LoopError(Exception):
    pass


class Loop:
    """Third-order charge-pump loop: pump current icp (A), ring gain kvco (Hz/V), ratio from
    the ring to the PFD, and the filter R1 in series with C1, with C2 across both."""

    def __init__(self, icp, kvco, ratio, r1, c1, c2):
        for name, value in dict(icp=icp, kvco=kvco, ratio=ratio, r1=r1, c1=c1, c2=c2).items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} = {value!r}, must be positive and finite")
        self.icp, self.kvco, self.ratio = icp, kvco, ratio
        self.r1, self.c1, self.c2 = r1, c1, c2

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (1 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r1 * self.c1 * self.c2
                                                                         / (self.c1 + self.c2)))

    def open_loop(self, frequency):
        """G = icp Z(s) kvco / (ratio s), phase in radians throughout."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.icp * self.impedance(frequency) * self.kvco / (self.ratio * s)

    def low_pass(self, frequency):
        """Ring phase per reference phase: ratio G / (1 + G)."""
        g = self.open_loop(frequency)
        return self.ratio * g / (1 + g)

    def high_pass(self, frequency):
        """Ring phase per free-running ring phase: 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(frequency))

    def from_pump(self, frequency):
        """Ring phase (rad) per pump noise current (A): 2 pi ratio / icp times G / (1 + G)."""
        return 2 * math.pi / self.icp * self.low_pass(frequency)

    def from_control(self, frequency):
        """Ring phase (rad) per control voltage (V): 2 pi kvco / s, high-passed by the loop."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 2 * np.pi * self.kvco / s * self.high_pass(frequency)
