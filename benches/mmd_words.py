"""Writes the word-request sources of benches/mmd.sp (the block after its WORD REQUESTS comment).

One request falls in every divided period, half an input period into input cycle k; a period's
length is the ratio requested two periods before it. The pairs 11 and 12, 8 and 15, 8 and 12 step
k through every cycle of the period. The schedule is checked against the chain's cycle model first.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tests"))
from mmd_post import word_for  # noqa: E402
from test_divider_word import run_chain  # noqa: E402

PERIOD = 555.56e-12             # 1.8 GHz input
EDGE = 30e-12
WIDTH = 110


def schedule():
    words, offsets = [], []
    for old, new in [(11, 12), (8, 15), (8, 12)]:
        if words and words[-1] != old:
            words += [old, old]
            offsets += [0, 0]
        for k in range(max(old, new)):
            words += [new, old]
            offsets += [k, k]
    lengths, start, requests = [11, 11], 0.0, []
    for index, (word, k) in enumerate(zip(words, offsets)):
        length = lengths[index]
        requests.append((start + k % length + 0.5, word))
        start += length
        lengths.append(word)
    return requests, start + lengths[-1] + lengths[-2] + 2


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
    requests, end = schedule()
    table = {0: word_for(11)}
    settle = 40 * 11
    for time, n in requests:
        table[settle + int(time)] = word_for(n)
    run_chain(table, settle + int(end) + 20)
    print("\n".join(sources(requests)))


if __name__ == "__main__":
    main()
