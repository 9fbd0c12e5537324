import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from mmd_post import word_for  # noqa: E402

CELLS = 4
# out of cell 0 is A through cml2cmos, out of a tspc_div23 cell is not A (its node abar)
INVERTED_OUT = (False, True, True, True)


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


def trace_chain(schedule, cycles, load_delay=0, second_rank=True, cell0_changes=None, start_word=None,
                last_modin=1):
    """Clock the chain for a number of input cycles. schedule maps an input cycle to the word
    requested from then on. The retiming flops load the requested word on each rising edge of
    the first cell's modout (fb), and the cells see it load_delay input edges later. With
    second_rank, cell 0 takes its bits from a second rank loaded at each fall of its A, and
    cell0_changes collects the cycles at which they change. The flops start holding start_word,
    or the first requested word if it is None. last_modin is the level on cell 3's modin.
    Returns the fb rising edges (in input cycles), per cell the cycles at which the cell
    sampled its bits with A high, and per cell the cycles at which its modout rose."""
    cells = [Cell() for _ in range(CELLS)]
    requested = schedule[0]
    word = word0 = first_rank = used0 = requested if start_word is None else start_word
    loads, outputs = [], []
    fb_edges, reads, rises = [], [[] for _ in range(CELLS)], [[] for _ in range(CELLS)]
    for step in range(cycles):
        requested = schedule.get(step, requested)
        while loads and loads[0][0] <= step:
            word = loads.pop(0)[1]
        while outputs and outputs[0][0] <= step:
            first_rank = outputs.pop(0)[1]

        # ripple: cell i is clocked by the rising edge of cell i-1's out, so cells 2 and 3 by
        # the falling edge of the A before them
        for index, cell in enumerate(cells):
            modin = cells[index + 1].m if index + 1 < CELLS else last_modin
            if cell.a:
                reads[index].append(step)
            out_before, m_before = cell.a ^ INVERTED_OUT[index], cell.m
            bits = word0 if index == 0 and second_rank else word
            if index == 0 and (bits ^ used0) & 0b11 and cell0_changes is not None:
                cell0_changes.append(step)
            if index == 0:
                used0 = bits
            cell.clock((bits >> 2 * index) & 1, (bits >> 2 * index + 1) & 1, modin)
            if cell.m and not m_before:
                rises[index].append(step)
            if not (out_before == 0 and cell.a ^ INVERTED_OUT[index] == 1):
                break

        if rises[0] and rises[0][-1] == step:
            fb_edges.append(step)
            loads.append((step + 1 + load_delay, requested))
            outputs.append((step + 1, requested))

        # the second rank samples the first rank's output at each fall of A of cell 0, which at
        # the edge that raises fb comes before that output changes
        if reads[0] and reads[0][-1] == step:
            word0 = first_rank
    return fb_edges, reads, rises


def run_chain(schedule, cycles, load_delay=0, second_rank=True, start_word=None, last_modin=1):
    fb_edges, reads, _ = trace_chain(schedule, cycles, load_delay, second_rank, start_word=start_word,
                                     last_modin=last_modin)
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


def changes(old, new, load_delay, second_rank=True):
    """Request the new word at every input-cycle offset of a period, return the periods seen."""
    seen = []
    for offset in range(max(old, new)):
        change = 10 * old + offset
        edges, _ = run_chain({0: word_for(old), change: word_for(new)}, change + 10 * max(old, new), load_delay,
                             second_rank)
        measured = periods(edges)[2:]
        assert measured[-1] == new
        seen.append(measured)
    return seen


SAME_LENGTH = [(11, 12), (12, 11), (8, 15), (15, 8), (12, 8), (8, 12), (4, 7), (16, 31), (2, 3)]
PRODUCT = [(old, new) for old in range(8, 13) for new in range(8, 13) if old != new]
LENGTH_3 = [(old, new) for old in range(8, 16) for new in range(8, 16) if old != new]


def clean(old, new, load_delay, second_rank=True):
    return all(set(measured) <= {old, new} for measured in changes(old, new, load_delay, second_rank))


@pytest.mark.parametrize("old,new", SAME_LENGTH)
@pytest.mark.parametrize("load_delay", [0, 1, 2])
@pytest.mark.parametrize("second_rank", [True, False])
def test_change_within_length_never_glitches(old, new, load_delay, second_rank):
    assert clean(old, new, load_delay, second_rank)


# Cell 0 may make its read of P1 at the second A-high edge after the one that raises fb, two
# input edges later, so its bits must not change before then.

def cell0_lead(old, new, second_rank):
    """Fewest input edges from an fb edge to the change of cell 0's bits, over every offset."""
    leads = []
    for offset in range(max(old, new)):
        change = 10 * old + offset
        found = []
        edges, _, _ = trace_chain({0: word_for(old), change: word_for(new)}, change + 10 * max(old, new),
                                  second_rank=second_rank, cell0_changes=found)
        assert len(found) == 1
        leads.append(found[0] - max(edge for edge in edges if edge < found[0]))
    return min(leads)


@pytest.mark.parametrize("old,new", [(9, 10), (11, 12), (8, 9), (12, 11), (5, 4), (16, 17), (30, 31)])
def test_cell0_bits_change_after_its_late_read(old, new):
    assert cell0_lead(old, new, True) >= 3


@pytest.mark.parametrize("old,new", [(9, 10), (11, 12)])
def test_cell0_bits_change_at_next_edge_without_second_rank(old, new):
    assert cell0_lead(old, new, False) == 1


def test_cell0_bits_follow_the_first_rank_within_a_period():
    # the second rank must not hold the word back by a period: the ratio still changes one whole
    # period after the load
    for old, new in PRODUCT:
        edges, _ = run_chain({0: word_for(old), 10 * old: word_for(new)}, 30 * max(old, new))
        with_rank = periods(edges)
        edges, _ = run_chain({0: word_for(old), 10 * old: word_for(new)}, 30 * max(old, new), second_rank=False)
        assert with_rank == periods(edges)


# The cells must see the word by the fourth input edge after the one that raises fb for every
# change within 8 to 12, and by the third for 8 to 15. One edge later must glitch.

def test_product_changes_clean_by_fourth_edge():
    assert all(clean(old, new, 3) for old, new in PRODUCT)


def test_length_3_changes_clean_by_third_edge():
    assert all(clean(old, new, 2) for old, new in LENGTH_3)


def test_load_at_fifth_edge_glitches_in_product():
    assert not clean(9, 12, 4)


def test_load_at_fourth_edge_glitches_in_length_3():
    assert not clean(8, 13, 3)


def test_late_load_does_glitch():
    # a load nine edges after fb reaches the top cell's read of the old period
    glitched = [set(measured) - {11, 12} for measured in changes(11, 12, 8)]
    assert any(glitched)


# With cell 3's modin high the idle cells above the end of the chain keep their modout running, and
# 2 to 31 gives two odd periods at 15 of its 31 offsets. This listed miss is in signoff/pending.
LENGTH_CHANGES = [(7, 8), (8, 7), (15, 16), (16, 15),
                  pytest.param(2, 31, marks=pytest.mark.xfail(strict=True, reason="two odd periods")),
                  (31, 2)]


@pytest.mark.parametrize("old,new", LENGTH_CHANGES)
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


def test_modout_rises_before_fb():
    # cell 1 raises modout one input cycle before cell 0, cell 2 five (three if it took the
    # rising edge of A); mmd.sv takes its read times from these counts
    for n in range(8, 16):
        edges, _, rises = trace_chain({0: word_for(n)}, 30 * n)
        for edge in edges[2:-2]:
            assert edge - max(r for r in rises[1] if r <= edge) == 1
            assert edge - max(r for r in rises[2] if r <= edge) == 5


# While fb stands still the retiming flops leak to q = 0 (or hold any part of their power-up word).
# Whatever they hold, the chain must give fb and load the requested word.

def test_leaked_word_ends_the_chain_at_cell_3_then_loads():
    # cells start cleared, so the first fb edge comes after 27 input cycles of word 0; the period
    # after it mixes 0 and the loaded word, whose own length holds from the second edge on
    edges, _ = run_chain({0: word_for(12)}, 200, start_word=0)
    assert edges[0] == 27
    assert periods(edges)[0] == 8
    assert set(periods(edges)[1:]) == {12}


@pytest.mark.parametrize("start_word", range(256))
def test_every_flop_state_recovers(start_word):
    edges, _ = run_chain({0: word_for(12)}, 300, start_word=start_word)
    assert len(edges) >= 10
    assert set(periods(edges)[2:]) == {12}


@pytest.mark.parametrize("start_word", [0x00, 0x01, 0x05, 0x15, 0x55])
def test_words_without_p2_stop_the_chain_with_modin_low(start_word):
    assert run_chain({0: word_for(12)}, 300, start_word=start_word, last_modin=0)[0] == []
