"""Writes the word-request sources of benches/mmd.sp (the block after its WORD REQUESTS comment).

One request falls in every divided period, half an input period into input cycle k; a period's
length is the ratio requested two periods before it. The pairs 11 and 12, 8 and 12, 8 and 15
alternate, so a change to b falls in a period of ratio b, and the k-th change of each direction
falls in input cycle k. Each of 12, 8, 9 and 10 is also held for three periods, so that every
ratio of the product has a settled period (11 is settled before the first change), and the last
hold shows the last change. tests/test_mmd_post.py runs the schedule through the chain's cycle model.

The 1.2 GHz case holds 8 from the start and then 9, 10, 11 and 12 for five periods each, at fixed
times. Its vl sources sit in series with the vw sources and add the difference from the word 11 that
the vw sources hold in that case (t0 is then far beyond the run), scaled by the deck's parameter low.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from mmd_post import word_for  # noqa: E402

PERIOD = 555.56e-12             # 1.8 GHz input
EDGE = 30e-12
WIDTH = 110
MARGIN = 2                      # input periods after the last fb edge
LOW_PERIOD = 833.33e-12         # 1.2 GHz input
LOW_FIRST = 8
LOW_START = 36e-9               # 8 settled by then
LOW_HOLD = 5                    # periods of each later ratio
LOW_RATIOS = (9, 10, 11, 12)


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


def words():
    """Ratio requested in each divided period after t0."""
    return (alternate(12, 11, 23) + alternate(8, 12, 24) + [12] * 2 + [8] * 3
            + alternate(15, 8, 29) + [9] * 3 + [10] * 3)


def schedule():
    """Request times in input periods after t0, with their ratios, and the end of the run."""
    lengths, start, requests = [11, 11], 0.0, []
    word, changes = 11, {}
    for index, new in enumerate(words()):
        length = lengths[index]
        k = changes.get((word, new), 0)
        if new != word:
            changes[(word, new)] = k + 1
        requests.append((start + k % length + 0.5, new))
        start += length
        lengths.append(new)
        word = new
    return requests, start + MARGIN


def low_schedule():
    """Request times in seconds of the 1.2 GHz case, led by the word at the start, and its end."""
    requests, time = [(0.0, LOW_FIRST)], LOW_START
    for n in LOW_RATIOS:
        requests.append((time, n))
        time += LOW_HOLD * n * LOW_PERIOD
    return requests, time + MARGIN * LOW_PERIOD


def level(n, bit):
    # the word pins are driven through inverters, so a source carries the complement
    return 0 if (word_for(n) >> bit) & 1 else 1


def wrap(head, points):
    lines, line, first = [], head, True
    for token in " ".join(points).split(" "):
        if len(line) + len(token) > WIDTH:
            lines.append(line)
            line = "+"
        line += token if first else " " + token
        first = False
    lines.append(line + ")")
    return lines


def low_sources(requests):
    lines = []
    for bit in range(8):
        step = lambda n: level(n, bit) - level(11, bit)
        value = step(requests[0][1])
        points = [f"0 {{{value}*low*vdd}}"]
        for time, n in requests[1:]:
            if step(n) != value:
                at = time * 1e9
                points.append(f"{at:.4f}n {{{value}*low*vdd}} {at + EDGE * 1e9:.4f}n {{{step(n)}*low*vdd}}")
                value = step(n)
        lines += wrap(f"vl{bit} nl{bit} 0 pwl(", points)
    return lines


def sources(requests):
    lines = []
    for bit in range(8):
        value = level(11, bit)
        points = [f"0 {{{value}*vdd}}"]
        for time, n in requests:
            if level(n, bit) != value:
                at = time * PERIOD * 1e9
                points.append(f"{{t0+{at:.4f}n}} {{{value}*vdd}} {{t0+{at + EDGE * 1e9:.4f}n}} {{{level(n, bit)}*vdd}}")
                value = level(n, bit)
        lines += wrap(f"vw{bit} nw{bit} nl{bit} pwl(", points)
    return lines + low_sources(low_schedule()[0])


def main():
    requests, end = schedule()
    changes = [time for (time, new), (_, old) in zip(requests[1:], requests) if new != old]
    print("\n".join(sources(requests)))
    print(f"* last change {changes[-1] * PERIOD * 1e9:.1f} ns after t0, last fb edge "
          f"{(end - MARGIN) * PERIOD * 1e9:.1f} ns after t0")
    print(f"* the 1.2 GHz case ends at {low_schedule()[1] * 1e9:.1f} ns")


if __name__ == "__main__":
    main()
