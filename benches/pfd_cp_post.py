#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import clock, power, waves  # noqa: E402

LEVELS = ("0.35", "0.6", "0.85")
SETTLE_CYCLES = 1
MEASURED_CYCLES = 4
# Pump code that the logic picks for the band near 3.6 GHz at n = 12, by MOS process
LOOP_CODES = {"tt": 4, "ss": 9, "ff": 2}


def pump_code(data, process):
    """The code the deck ran, which must be the loop's code for the process."""
    if process not in LOOP_CODES:
        raise ValueError(f"no loop pump code for process {process!r}")
    codes = np.unique(np.round(data["v(code)"], 6))
    if len(codes) != 1 or codes[0] != LOOP_CODES[process]:
        raise ValueError(f"deck ran pump code {codes.tolist()}, the loop uses {LOOP_CODES[process]} at {process}")
    return LOOP_CODES[process]


def cycle_charges(data, vdd):
    """Offset at the PFD and net charge into vctrl for each measured reference cycle."""
    t = data["time"]
    ref_edges = clock.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_edges = clock.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if len(ref_edges) < SETTLE_CYCLES + MEASURED_CYCLES:
        raise ValueError(f"only {len(ref_edges)} reference edges")
    period = float(np.median(np.diff(ref_edges)))
    measured = clock.edge_errors(ref_edges, fb_edges)

    # The offset steps by the same amount every cycle, so a straight line through the measured
    # offsets removes the interpolation error of single edges and keeps the drivers' own skew.
    index = np.arange(len(measured))
    offsets = np.polyval(np.polyfit(index[SETTLE_CYCLES:], measured[SETTLE_CYCLES:], 1), index)
    scatter = np.max(np.abs(offsets[SETTLE_CYCLES:] - measured[SETTLE_CYCLES:]))
    if scatter > 5e-12:
        raise ValueError(f"measured offsets stray {scatter * 1e12:.1f} ps from a constant step")

    # Current into the sense source's + terminal is pump current into vctrl.
    current = data["i(vsense)"]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    rows = []
    for edge, offset in list(zip(ref_edges, offsets))[SETTLE_CYCLES:]:
        start, stop = edge - period / 2, edge + period / 2
        if stop > t[-1]:
            break
        rows.append((offset, np.interp(stop, t, charge) - np.interp(start, t, charge), start, stop))
    if len(rows) < MEASURED_CYCLES:
        raise ValueError(f"only {len(rows)} whole measured cycles")
    return np.array(rows)


def zero_offset(offsets, charges):
    """Offset where the net charge crosses zero, interpolated between adjacent cycles."""
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    found = [index for index in range(len(offsets) - 1) if charges[index] <= 0 < charges[index + 1]]
    if len(found) != 1:
        raise ValueError(f"net charge crosses zero {len(found)} times over offsets "
                         f"{offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps")
    index = found[0]
    fraction = -charges[index] / (charges[index + 1] - charges[index])
    return offsets[index] + fraction * (offsets[index + 1] - offsets[index])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    process = os.environ["SIGNOFF_PROCESS"]
    errors = {}
    for level in LEVELS:
        data = waves.read_wrdata(folder / f"pfd_cp_{level}.txt")
        code = pump_code(data, process)
        rows = cycle_charges(data, vdd)
        errors[level] = zero_offset(rows[:, 0], rows[:, 1])
        if level == "0.6":
            power_mw = power.average_mw(data["time"], data["i(vvdd)"], vdd, rows[0, 2], rows[-1, 3])

    print(f"static_error_ps = {max(errors.values(), key=abs) * 1e12:.2f}")
    for level, error in errors.items():
        print(f"error_{round(float(level) * 1000)}mv_ps = {error * 1e12:.2f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"icode = {code}")


if __name__ == "__main__":
    main()
