"""Counts fb and fb/4 after the chain starts from a hold with its bias off and its input still."""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import clock, waves  # noqa: E402

import mmd_post  # noqa: E402

RATIO = 12           # the word that the bench drives, 0x30
SETTLED = 8          # periods of RATIO that must follow the fourth fb edge inside the run
TOLERANCE = 0.2      # of an input period
CLOCK_SETTLE = 5e-9  # the input frequency is read from this long after the start
BITS = 8


def read_start(path):
    """Time at which the bias and the input start, from the line the deck writes."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise ValueError(f"{path}: {len(lines)} lines, need 1")
    match = re.fullmatch(r"start (\S+)", lines[0])
    if not match:
        raise ValueError(f"{path}: garbled line {lines[0]!r}")
    try:
        start = float(match.group(1))
    except ValueError:
        raise ValueError(f"{path}: garbled line {lines[0]!r}") from None
    if not start > 0:
        raise ValueError(f"{path}: start at {start}")
    return start


def period_errors(edges, period, t_start, ratio=RATIO, settled=SETTLED):
    """fb periods from the fourth fb edge after t_start that are not ratio input periods, and the
    periods missing against settled. The first edge may come while the bias still settles, the
    word loaded at the second sets the period after the third, and where the flops held a word of
    another chain length the period before that may have neither length."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= t_start]
    cycles = np.diff(edges[3:]) / period
    wrong = int(np.count_nonzero(np.abs(cycles - ratio) > TOLERANCE))
    return wrong + max(0, settled - len(cycles))


def quarter_errors(edges, quarter_edges, t_start, settled=SETTLED):
    """fb/4 periods after the fourth fb edge that do not hold exactly four fb rising edges, and the
    fb/4 periods missing against a quarter of the fb periods, or of settled where fb falls short."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= t_start][3:]
    if len(edges):
        quarter_edges = np.asarray(quarter_edges, dtype=float)
        quarter_edges = quarter_edges[quarter_edges >= edges[0]]
    else:
        quarter_edges = np.array([])
    wrong = 0
    for first, second in zip(quarter_edges[:-1], quarter_edges[1:]):
        if np.count_nonzero((edges >= first) & (edges < second)) != 4:
            wrong += 1
    expected = max(len(edges) - 1, settled) // 4 - 1
    return wrong + max(0, expected - max(0, len(quarter_edges) - 1))


def word_at(data, time, level):
    """The retimed word (w0 as bit 0) at time."""
    word = 0
    for bit in range(BITS):
        name = f"v(xdut.w{bit})"
        if name not in data:
            raise ValueError(f"no vector {name}")
        word |= int(np.interp(time, data["time"], data[name]) > level) << bit
    return word


def case_figures(data, start, level):
    """Period and fb/4 errors, the retimed word when the input starts, the first fb edge after it,
    and the input frequency."""
    t = data["time"]
    if not t[0] < start < t[-1]:
        raise ValueError(f"the run from {t[0]:.4g} to {t[-1]:.4g} s does not hold the start at {start:.4g} s")
    differential = data["v(ip)"] - data["v(in)"]
    period = 1 / clock.frequency(t, differential, 0.0, t_start=start + CLOCK_SETTLE)
    edges = clock.crossings(t, data["v(fb)"], level)
    after = edges[edges >= start]
    first = after[0] - start if len(after) else None
    periods = period_errors(edges, period, start)
    quarters = quarter_errors(edges, clock.crossings(t, data["v(fb4)"], level), start)
    return periods, quarters, word_at(data, start, level), first, 1 / period


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    start = read_start(folder / "mmd_hold_start.txt")
    data = waves.read_wrdata(folder / "mmd_hold_wave.txt")
    periods, quarters, word, first, frequency = case_figures(data, start, level)
    print(f"word_at_start = {word}")
    if first is None:
        print("no fb edge after the start")
    else:
        print(f"first_fb_ns = {first * 1e9:.2f}")
    print(f"input_ghz = {frequency / 1e9:.3f}")
    print(f"period_errors = {periods}")
    print(f"fb4_errors = {quarters}")
    print(f"cpu_s = {mmd_post.cpu_seconds(folder / 'run.log'):.1f}")


if __name__ == "__main__":
    main()
