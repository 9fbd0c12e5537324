import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from mmd_post import word_for  # noqa: E402

CELLS = 4


class Cell:
    """A' = not(A or B), B' = A and P1 and E, M' = A and E, with E = modin or P2."""

    def __init__(self):
        self.a = self.b = self.m = 0

    def clock(self, p1, p2, modin):
        enable = modin | p2
        self.a, self.b, self.m = (
            int(not (self.a or self.b)),
            self.a & p1 & enable,
            self.a & enable,
        )


def run_chain(schedule, cycles, load_delay=0):
    """Clock the chain for a number of input cycles. schedule maps an input cycle to the word
    requested from then on. The retiming flops load the requested word on each rising edge of
    the first cell's modout (fb), and the cells see it load_delay input edges later.
    Returns the fb rising edges (in input cycles) and, per cell, the cycles at which the cell
    sampled its bits with A high."""
    cells = [Cell() for _ in range(CELLS)]
    requested = schedule[0]
    word = requested
    loads = []
    fb_edges, reads = [], [[] for _ in range(CELLS)]
    for step in range(cycles):
        requested = schedule.get(step, requested)
        while loads and loads[0][0] <= step:
            word = loads.pop(0)[1]

        # ripple: cell i is clocked by the rising edge of cell i-1's output
        old_m0 = cells[0].m
        for index, cell in enumerate(cells):
            modin = cells[index + 1].m if index + 1 < CELLS else 0
            if cell.a:
                reads[index].append(step)
            was_low = cell.a == 0
            cell.clock((word >> 2 * index) & 1, (word >> 2 * index + 1) & 1, modin)
            if not (was_low and cell.a):
                break

        if old_m0 == 0 and cells[0].m == 1:
            fb_edges.append(step)
            loads.append((step + 1 + load_delay, requested))
    return fb_edges, reads


def periods(edges):
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


@pytest.mark.parametrize("n", range(2, 32))
def test_every_ratio_divides(n):
    edges, _ = run_chain({0: word_for(n)}, 40 * n)
    measured = periods(edges)[2:]
    assert len(measured) > 30
    assert set(measured) == {n}


def test_word_table_known_values():
    assert word_for(2) == 0b00000010
    assert word_for(3) == 0b00000011
    assert word_for(8) == 0b00100000
    assert word_for(12) == 0b00110000
    assert word_for(15) == 0b00110101
    assert word_for(31) == 0b11010101


@pytest.mark.parametrize("n", [0, 1, 32])
def test_out_of_range_rejected(n):
    with pytest.raises(ValueError):
        word_for(n)


def changes(old, new, load_delay):
    """Request the new word at every input-cycle offset of a period, return the periods seen."""
    seen = []
    for offset in range(max(old, new)):
        change = 10 * old + offset
        edges, _ = run_chain({0: word_for(old), change: word_for(new)}, change + 10 * max(old, new), load_delay)
        measured = periods(edges)[2:]
        assert measured[-1] == new
        seen.append(measured)
    return seen


SAME_LENGTH = [(11, 12), (12, 11), (8, 15), (15, 8), (12, 8), (8, 12), (4, 7), (16, 31), (2, 3)]


@pytest.mark.parametrize("old,new", SAME_LENGTH)
@pytest.mark.parametrize("load_delay", [0, 1, 4])
def test_change_within_length_never_glitches(old, new, load_delay):
    for measured in changes(old, new, load_delay):
        assert set(measured) <= {old, new}


def test_late_load_does_glitch():
    # a load eight edges after fb reaches the top cell's read of the old period
    glitched = [set(measured) - {11, 12} for measured in changes(11, 12, 8)]
    assert any(glitched)


@pytest.mark.parametrize("old,new", [(7, 8), (8, 7), (15, 16), (16, 15), (2, 31), (31, 2)])
def test_change_of_length_settles(old, new):
    # a change of chain length restarts the upper cells and may give one odd period
    for measured in changes(old, new, 0):
        odd = [period for period in measured if period not in (old, new)]
        assert len(odd) <= 1


def test_last_read_is_first_cell_at_fb():
    for n in range(8, 16):
        edges, reads = run_chain({0: word_for(n)}, 30 * n)
        for edge in edges[2:-2]:
            before = [max(r for r in cell if r <= edge) for cell in reads[:3]]
            assert before[0] == edge
            assert before[0] >= max(before)
