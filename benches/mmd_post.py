"""Counts the divided periods of the mmd bench against the P1/P2 word requests."""

import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import clock, power, waves  # noqa: E402

import mmd_lv  # noqa: E402

BITS = 8
PAIRS = [(11, 12), (12, 11), (8, 15), (15, 8), (12, 8), (8, 12)]
PRODUCT = range(8, 13)
FIRST_CELL = "xdut.xcell0."
AT_RISK = {"mo": "v(xdut.xcell0.mo)", "s": "v(xdut.xcell0.s)"}  # converter input, hv switch gate
TOLERANCE = 0.2  # of an input period
SETTLE = 5e-9  # supplies and drivers ramp up before this
LOW_FROM = 12e-9  # first fb edges of the 1.2 GHz case come by then
CASES = 2  # the deck appends one lv list after each case


def word_for(n):
    """P1/P2 word for ratio n, bit 2i = P1 and bit 2i+1 = P2 of cell i."""
    if not 2 <= n <= 31:
        raise ValueError(f"ratio {n} outside 2 to 31")
    length = n.bit_length() - 1
    word = 0
    for cell in range(length):
        word |= ((n >> cell) & 1) << (2 * cell)
    return word | 1 << (2 * length - 1)


RATIO_OF_WORD = {word_for(n): n for n in range(2, 32)}


def requests(t, bits, level, t_start=0.0):
    """Times after t_start at which the requested word changes and the word requested from then on,
    led by the word at t_start. bits holds the eight driver outputs, bit 0 first."""
    if len(bits) != BITS:
        raise ValueError(f"{len(bits)} word bits, need {BITS}")
    times = sorted(set(np.concatenate(
        [clock.crossings(t, v, level, edge) for v in bits for edge in ("rise", "fall")]).tolist()))
    changes = []
    for time in times:
        if time <= t_start:
            continue
        if changes and time - changes[-1] < 100e-12:
            continue
        changes.append(time)
    word_at = lambda time: sum(int(np.interp(time, t, v) > level) << bit for bit, v in enumerate(bits))
    return [(t_start, word_at(t_start))] + [(time, word_at(time + 100e-12)) for time in changes]


def in_force(schedule, time):
    """Ratio of the word requested last at or before time, None for a word outside the table."""
    word = schedule[0][1]
    for change, requested in schedule:
        if change > time:
            break
        word = requested
    return RATIO_OF_WORD.get(word)


def classify(edges, period, schedule, t_start):
    """Periods between fb edges after t_start, in input periods, and how many of them are glitches:
    a period that is no whole number of input periods, or that matches none of the ratios
    requested at its own two edges and the edge before it."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= t_start]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} fb edges after {t_start}, need 3 or more")
    counted = glitches = 0
    previous = None
    for first, second in zip(edges[:-1], edges[1:]):
        cycles = (second - first) / period
        candidates = {in_force(schedule, time) for time in (first, second)}
        if previous is not None:
            candidates.add(in_force(schedule, previous))
        whole = round(cycles)
        if abs(cycles - whole) > TOLERANCE or whole not in candidates:
            glitches += 1
        counted += 1
        previous = first
    return counted, glitches


def steady_missed(edges, period, schedule, t_start, ratios=PRODUCT):
    """Ratios whose settled periods are missing or wrong. A period is settled when one ratio was
    requested at its two edges and at the edge before it."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= t_start]
    seen = {n: [] for n in ratios}
    for previous, first, second in zip(edges[:-2], edges[1:-1], edges[2:]):
        forced = {in_force(schedule, time) for time in (previous, first, second)}
        if len(forced) == 1 and (n := forced.pop()) in seen:
            seen[n].append((second - first) / period)
    return sum(1 for n in ratios if not seen[n] or any(abs(cycles - n) > TOLERANCE for cycles in seen[n]))


def lv_voltages(path, cases=CASES, holds=len(mmd_lv.HOLDS)):
    """Peak and held voltages of each terminal pair, the largest over the cases, keyed by the pair.
    Every pair must appear once for each case, with a peak and one held level for each hold time,
    each no higher than the one before."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    found, count = {}, {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 + holds or not fields[0].startswith("v("):
            raise ValueError(f"{path}: garbled line {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{path}: garbled line {line!r}") from None
        if not all(np.isfinite(value) and value >= 0 for value in values):
            raise ValueError(f"{path}: {values} V across {fields[0]}")
        if any(later > earlier * (1 + 1e-6) + 1e-9 for earlier, later in zip(values, values[1:])):
            raise ValueError(f"{path}: a held level above the peak or a shorter hold across {fields[0]}")
        old = found.get(fields[0], (0.0,) * len(values))
        found[fields[0]] = tuple(max(a, b) for a, b in zip(old, values))
        count[fields[0]] = count.get(fields[0], 0) + 1
    if not found:
        raise ValueError(f"{path}: no pair")
    short = sorted(pair for pair, times in count.items() if times != cases)
    if short:
        raise ValueError(f"{path}: {short[0]} listed {count[short[0]]} times, need {cases}")
    return found


def lv_worst(found, inside="", which=0):
    """Largest voltage and its pair, over the pairs that name a node under the prefix inside;
    which is 0 for the peak and 1 on for the held levels."""
    chosen = {pair: values[which] for pair, values in found.items() if f"v({inside}" in pair}
    if not chosen:
        raise ValueError(f"no pair under {inside!r}")
    pair = max(chosen, key=chosen.get)
    return chosen[pair], pair


def fb4_errors(fb_edges, fb4_edges, t_start):
    """Periods of fb4 after t_start that do not hold exactly four fb rising edges, and the periods
    missing against a quarter of the fb edges, so that a stuck fb4 counts as well."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges >= t_start]
    fb4_edges = np.asarray(fb4_edges, dtype=float)
    fb4_edges = fb4_edges[fb4_edges >= t_start]
    if len(fb_edges) < 9:
        raise ValueError(f"{len(fb_edges)} fb edges after {t_start}, need 9 or more")
    wrong = 0
    for first, second in zip(fb4_edges[:-1], fb4_edges[1:]):
        if np.count_nonzero((fb_edges >= first) & (fb_edges < second)) != 4:
            wrong += 1
    expected = (len(fb_edges) - 1) // 4 - 1
    return wrong + max(0, expected - max(0, len(fb4_edges) - 1))


def cpu_seconds(path, ticks=None):
    """CPU seconds of ngspice, user and system, from the /proc stat line the deck prints last."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    found = re.findall(r"\(ngspice\) [A-Z] ((?:-?\d+ ){12})", path.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{path}: no stat line of ngspice")
    fields = [int(field) for field in found[-1].split()]
    return (fields[10] + fields[11]) / (ticks or os.sysconf("SC_CLK_TCK"))


def offsets_missed(edges, period, schedule):
    """Offset of every change in whole input periods after the last fb edge. Each pair of PAIRS
    needs every offset of the period length in force at most of its changes, or of its old ratio
    where it never changes. Returns the count of pairs and offsets never exercised."""
    edges = np.asarray(edges, dtype=float)
    seen, lengths = {}, {}
    for (time, word), (_, old_word) in zip(schedule[1:], schedule[:-1]):
        before, after = edges[edges <= time], edges[edges > time]
        if not len(before) or not len(after):
            continue
        pair = (RATIO_OF_WORD.get(old_word), RATIO_OF_WORD.get(word))
        seen.setdefault(pair, set()).add(int(math.floor((time - before[-1]) / period)))
        lengths.setdefault(pair, []).append(round((after[0] - before[-1]) / period))
    missed = 0
    for pair in PAIRS:
        if pair in lengths:
            length = max(set(lengths[pair]), key=lengths[pair].count)
        else:
            length = pair[0]
        missed += len(set(range(length)) - seen.get(pair, set()))
    return missed


def delays(edges, clock_edges, first_cell_edges, cell_edges):
    """Median delay from the input edge that clocks the first cell's modout to the fb edge it
    causes, and median time of each later cell's modout rise before the fb edge that follows it,
    in ps."""
    edges = np.asarray(edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    first_cell_edges = np.asarray(first_cell_edges, dtype=float)
    fb_delay = []
    for edge in edges:
        modout = first_cell_edges[first_cell_edges < edge]
        if not len(modout):
            continue
        before = clock_edges[clock_edges < modout[-1]]
        if len(before):
            fb_delay.append(edge - before[-1])
    if not fb_delay:
        raise ValueError("no input edge before any first cell modout")
    reads = []
    for rises in cell_edges:
        lead = [edges[edges > rise][0] - rise for rise in rises if np.any(edges > rise)]
        if not lead:
            raise ValueError("no fb edge after a cell's modout rise")
        reads.append(-np.median(lead) * 1e12)
    return float(np.median(fb_delay) * 1e12), reads


def low_case(folder, level):
    """Glitches, ratios missed and fb4 errors of the 1.2 GHz case."""
    data = waves.read_wrdata(folder / "mmd_low_wave.txt")
    t = data["time"]
    differential = data["v(ip)"] - data["v(in)"]
    period = 1 / clock.frequency(t, differential, 0.0, t_start=t[0] + 5e-9)
    fb_edges = clock.crossings(t, data["v(fb)"], level)
    schedule = requests(t, [data[f"v(p{bit})"] for bit in range(BITS)], level, SETTLE)
    if len(schedule) < 2:
        raise ValueError("the word never changes in the 1.2 GHz case")
    _, glitches = classify(fb_edges, period, schedule, LOW_FROM)
    missed = steady_missed(fb_edges, period, schedule, LOW_FROM)
    fb4 = fb4_errors(fb_edges, clock.crossings(t, data["v(fb4)"], level), LOW_FROM)
    return 1 / period, glitches, missed, fb4


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    data = waves.read_wrdata(folder / "mmd_wave.txt")
    t = data["time"]
    level = vdd / 2

    differential = data["v(ip)"] - data["v(in)"]
    clock_edges = clock.crossings(t, differential, 0.0)
    period = 1 / clock.frequency(t, differential, 0.0, t_start=t[0] + 5e-9)
    fb_edges = clock.crossings(t, data["v(fb)"], level)
    schedule = requests(t, [data[f"v(p{bit})"] for bit in range(BITS)], level, SETTLE)
    if len(schedule) < 2:
        raise ValueError("the word never changes")

    t_start = schedule[1][0] - 2 * 12 * period
    counted, glitches = classify(fb_edges, period, schedule, t_start)
    missed = offsets_missed(fb_edges, period, schedule)
    settled = fb_edges[fb_edges >= t_start]
    first_cell = clock.crossings(t, data["v(xdut.xcell0.mp)"] - data["v(xdut.xcell0.mn)"], 0.0)
    fb_delay, reads = delays(settled, clock_edges, first_cell,
                             [clock.crossings(t, data[f"v(xdut.mod{cell})"], level)
                              for cell in (1, 2)])
    missed_ratios = steady_missed(fb_edges, period, schedule, t_start)
    fb4 = fb4_errors(fb_edges, clock.crossings(t, data["v(fb4)"], level), t_start)
    low_frequency, low_glitches, low_missed, low_fb4 = low_case(folder, level)

    found = lv_voltages(folder / "mmd_lv.txt")
    expected = {mmd_lv.item(pair) for pair in mmd_lv.pairs()}
    if set(found) != expected:
        raise ValueError(f"mmd_lv.txt holds {len(found)} pairs, the chain has {len(expected)}")
    overshoot, overshoot_pair = lv_worst(found)
    steady, steady_pair = lv_worst(found, which=1)
    longer = [lv_worst(found, which=index + 2)[0] for index in range(len(mmd_lv.HOLDS) - 1)]
    lv_cell0, lv_cell0_pair = lv_worst(found, FIRST_CELL)
    watts = (power.average_mw(t, data["i(vvcc)"], vcc, t_start, settled[-1])
             + power.average_mw(t, data["i(vvddm)"], vdd, t_start, settled[-1]))

    print(f"ratio_glitches = {glitches}")
    print(f"periods_counted = {counted}")
    print(f"offsets_missed = {missed}")
    print(f"n_missed = {missed_ratios}")
    print(f"fb4_errors = {fb4 + low_fb4}")
    print(f"low_input_ghz = {low_frequency / 1e9:.3f}")
    print(f"low_glitches = {low_glitches}")
    print(f"low_n_missed = {low_missed}")
    print(f"lv_steady_v = {steady:.4f}")
    print(f"lv_overshoot_v = {overshoot:.4f}")
    for hold, value in zip(mmd_lv.HOLDS[1:], longer):
        print(f"lv_held_{hold * 1e9:g}ns_v = {value:.4f}")
    print(f"lv_cell0_max_v = {lv_cell0:.4f}")
    for name, pair in AT_RISK.items():
        print(f"{name}_max_v = {found[pair][0]:.4f}")
    print(f"largest lv voltage held across {steady_pair}, peak across {overshoot_pair}, "
          f"in the first cell across {lv_cell0_pair}")
    print(f"power_mw = {watts:.3f}")
    print(f"fb_delay_ps = {fb_delay:.1f}")
    print(f"read_cell0_ps = {-fb_delay:.1f}")
    print(f"read_cell1_ps = {reads[0]:.1f}")
    print(f"read_cell2_ps = {reads[1]:.1f}")
    print(f"cpu_s = {cpu_seconds(folder / 'run.log'):.1f}")


if __name__ == "__main__":
    main()
