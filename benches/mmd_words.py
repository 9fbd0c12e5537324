"""Writes the word-request sources of benches/mmd.sp (the block after its WORD REQUESTS comment).

One request falls in every divided period, half an input period into input cycle k; a period's
length is the ratio requested two periods before it. The pairs 11 and 12, 8 and 15, 8 and 12 step
k through every cycle of the period. Each of 8, 9, 10 and 12 is also held for three periods, so
that every ratio of the product has a settled period (11 is settled before the first change).
tests/test_mmd_post.py runs the schedule through the chain's cycle model.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from mmd_post import word_for  # noqa: E402

PERIOD = 555.56e-12             # 1.8 GHz input
EDGE = 30e-12
WIDTH = 110
CHANGES = [(11, 12), (8, 15), (8, 12)]
HOLD = 3
HELD_AFTER = [12, 9, 10]


def schedule():
    words, offsets = [], []
    for old, new in CHANGES:
        if words and words[-1] != old:
            words += [old] * HOLD
            offsets += [0] * HOLD
        for k in range(max(old, new)):
            words += [new, old]
            offsets += [k, k]
    for n in HELD_AFTER:
        words += [n] * HOLD
        offsets += [0] * HOLD
    lengths, start, requests = [11, 11], 0.0, []
    for index, (word, k) in enumerate(zip(words, offsets)):
        length = lengths[index]
        requests.append((start + k % length + 0.5, word))
        start += length
        lengths.append(word)
    return requests, start + 2


def sources(requests):
    lines = []
    for bit in range(8):
        # the word pins are driven through inverters, so a source carries the complement
        def level(n):
            return 0 if (word_for(n) >> bit) & 1 else 1

        value = level(11)
        points = [f"0 {{{value}*vdd}}"]
        for time, n in requests:
            if level(n) != value:
                at = time * PERIOD * 1e9
                points.append(f"{{t0+{at:.4f}n}} {{{value}*vdd}} {{t0+{at + EDGE * 1e9:.4f}n}} {{{level(n)}*vdd}}")
                value = level(n)
        line, first = f"vw{bit} nw{bit} 0 pwl(", True
        for token in " ".join(points).split(" "):
            if len(line) + len(token) > WIDTH:
                lines.append(line)
                line = "+"
            line += token if first else " " + token
            first = False
        lines.append(line + ")")
    return lines


def main():
    print("\n".join(sources(schedule()[0])))


if __name__ == "__main__":
    main()
