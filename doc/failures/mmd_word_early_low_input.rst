Mixed word at a 1.2 GHz input
=============================

The 1.2 GHz case of the mmd bench at the fast corner gave two divided
periods of a third ratio: one period of 8 at the change from 9 to 10, and
one of 10 at the change from 11 to 12. The same case met at tt and 125 C,
at slow, at fast_hot_low and at mos_ff_passives_wcs, and the 1.8 GHz case
met at every corner. In each of those periods cell 0 acted on the new word
and a later cell on the old one.

Cause
-----

We ran the 1.2 GHz case of the bench deck alone at the fast corner's
models, temperature and supplies, with the retimed word w0 to w7, the inner
nodes of three retiming flops, A, B and M of cell 0, s and e of cells 0 to
2 and the modout of every cell written out (a hand run of ngspice, 450 s
of analysis time). It gave the same two periods.

All eight retimed bits changed together, 108 to 181 ps after the rising
edge of fb, at every load. The retiming flops were therefore not at fault,
and the second reading of this note (a flop passing a change while fb is
low) does not hold.

M and B of cell 0 each take modin through their own gate, and at this input
they took it at different edges:

- M took e at the first input edge with A high after cell 1 raised its
  modout, and fb followed 0.53 ns later.
- s rose only 0.20 ns before that edge, because it follows cell 1's
  modout through the or2 and the and2, and B sees it through the 20 um
  gate of its hv switch. B missed it there.
- e stays high until the next rise of ck1 drops cell 1's modout, so s was
  still high 0.13 ns before the next edge with A high, two input edges
  after the one that raised fb. B took it there (B rose 76 ps after that
  edge), and the swallow came two edges late.

In a held word this only moves the swallow, and the ratio is right. At a
word change, however, w0 fell 0.18 ns after fb and s followed 0.11 ns
later, 0.85 ns before that late read. Cell 0 then read the new P1 while
cells 1 and 2 had read the old word in the same cycle. At 9 to 10 cell 0
lost its swallow (8), and at 11 to 12 it did so with cell 1 still on
P1 = 1 (10).

The first reading of this note was close. The retimed word did reach cell
0 before its last read, because that read can be the late one. At the fast
corner M and B split in a band of input periods around 0.8 ns, where e
arrives in time for the first edge and s does not. The 1.8 GHz case never glitched, which fits both reads missing the first
edge there, so that fb and the word come after both. Its inner nodes were
not written out. Other corners
place the band elsewhere, so a shift of timing alone would only move it.

Fix
---

Cell 0's two bits now pass a second tspc_dff each, clocked by ck1 through
a kit inverter, so they load at the falling edge of ck1. ck1 follows A of
cell 0, which falls at the edge that raises M:

- The fall of ck1 at that edge comes before fb, so the second rank still
  holds the old word there (0.39 ns ahead of w0 in a hand run of the
  fixed tree like the one above).
- The next fall comes one input cycle after the rise of ck1 that drops
  cell 1's modout, so e is already low (0.54 ns before it in that run). Cell 0 cannot read again before the next cycle.

Neither margin depends on the input frequency. The other cells keep the
first rank, since cell 2 reads early in the next cycle at the short ratios.
In the cycle model the second rank keeps the one-period latency of every
change of the product, and cell 0's bits change at least three input edges
after the fb edge that loaded them (tests/test_divider_word.py).

The stack-order change of the control gates in tspc_div23
(doc/failures/chain_lv_steady_floating_nodes.rst) went into the same runs.

Results
-------

The mmd bench after the fix, each column one run of `signoff sim
signoff/isarclk.toml mmd` on this tree:

.. list-table::
   :header-rows: 1

   * - Corner
     - chain_glitches
     - chain_glitches_low
     - cpu_s
   * - tt
     - 0
     - 0
     - 933
   * - slow
     - 0
     - 0
     - 1012
   * - fast
     - 0
     - 0
     - 955
   * - fast_hot_low
     - 0
     - 0
     - 1021

fast_hot_low is `--corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375`.
tt, fast and fast_hot_low ran before the bench took t0 after 34 ns, and
slow on the present bench. The slow run on the earlier bench counted one
power-up period (doc/failures/mmd_bench_power_up_window.rst). Every ratio,
offset and fb4 row of the bench is met in the same runs. The crossings
have not been run again with the second rank.
