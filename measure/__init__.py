"""Measurement functions for the isarclk post scripts."""

from . import clock, loop, power, ring, spectrum, waves

__all__ = ["clock", "loop", "power", "ring", "spectrum", "waves"]
