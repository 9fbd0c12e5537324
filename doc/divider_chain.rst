Divider chain
=============

The feedback divider is a Vaucher chain of four 2/3 cells with extended range. Cell 0 is npn13G2 CML
and takes the I pair of the I/Q divider at 1.2 to 1.8 GHz. A cml2cmos buffer turns its output into a
CMOS clock for cells 1 to 3, which are TSPC at vdd. The chain divides the I/Q divider output by
n = 2 to 31, and the product uses n = 8 to 12.

Each cell carries a pair of control bits, P1 and P2, as in the dual-bit scheme of "Design of 4~13 GHz
programmable frequency divider" (Integrated Circuits and Embedded Systems, 2026, abstract). The pair
sets both the active length of the chain and the state of the last active cell, which divides by three
because its own bits say so rather than because its modulus input does. Only the abstract of that
paper is available to us, so the cell logic below is our own, derived from the extended-range 2/3 chain
of Vaucher et al. ("A family of low-power truly modular programmable dividers in standard 0.35-um CMOS
technology", IEEE JSSC, 2000).

Cell logic
----------

Every cell holds three flops, A, B and M, clocked on the rising edge of its input clock:

.. code-block:: text

   E  = modin + P2
   A' = not (A + B)
   B' = A . P1 . E
   M' = A . E
   modout = M

The output that clocks the next cell differs between the two kinds of cell. cml_div23 brings A out on
outp and outn, and cml2cmos keeps its sense, so cell 1 runs on the rising edge of A of cell 0.
tspc_div23 takes its out from the node abar, the inverse of A, so cells 2 and 3 run on the falling edge
of A of the cell before:

.. list-table::
   :header-rows: 1

   * - Cell
     - Clock
     - out
   * - 0
     - rising edge of the I pair
     - A
   * - 1
     - ck1, rising edge of A of cell 0 through cml2cmos
     - not A
   * - 2
     - ck2, falling edge of A of cell 1
     - not A
   * - 3
     - ck3, falling edge of A of cell 2
     - not A

A hand run of the block measurement's chain deck at tt with n = 12 shows these edges: ck1 rises about
315 ps after A of cell 0 rises, and ck2 and ck3 about 75 ps after A of cell 1 and of cell 2 fall.

The pair (A, B) counts 1, 0 (divide by two) or 1, 0, 0 with B set in the second cycle (divide by three).
The cell samples P1, P2 and modin once per output period, at the input edge that follows the rise of A.
If E is high there, the cell swallows one input cycle when P1 is set, and M goes high for the next input
cycle to tell the cell before it that this output period closes the chain's cycle.

P2 marks the last active cell. With P2 set, E is high every period, so the cell divides by 2 + P1 on
its own and ignores the cells after it. Those cells keep running from its output, but their modout is
never used. With P2 clear, the cell passes the end-of-cycle flag from the next cell as in a plain
Vaucher chain. For a chain of L active cells the ratio is

.. code-block:: text

   n = 2^L + P1(L-1) 2^(L-1) + ... + P1(1) 2 + P1(0)

so L = 1 gives 2 to 3, L = 2 gives 4 to 7, L = 3 gives 8 to 15 and L = 4 gives 16 to 31.

Word and decoder
----------------

The word has eight bits, p1p2_0 to p1p2_7. Bit 2i is P1 and bit 2i+1 is P2 of cell i. The decoder in
the logic forms it from n as follows:

- L is the position of the leading one of n (n = 8 to 15 gives L = 3).
- P1 of cell i is bit i of n for i < L.
- P2 of cell L-1 is set.
- Every other bit is clear. A pair of 00 is a cell that divides by two and passes modin on, which is
  also the right setting for an idle cell.

n outside 2 to 31 is rejected by the decoder.

The modin of cell 3 is tied high in mmd, so cell 3 ends the chain whenever no cell has P2 set. Such a
word never comes from the decoder, but it is what the retiming flops hold after fb has stood still
for a while (section Start after a reset below). Word 0 then divides by 16, and words with P1 bits
and no P2 bit by 16 plus their P1 bits. With cell 3's modin tied low instead, no cell would ever
raise its modout under such a word, and fb would never come again.

.. code-block:: text

    n     L    word   bits 7..0   cell 0   cell 1   cell 2   cell 3
                                  P1 P2    P1 P2    P1 P2    P1 P2
    2     1        0x02   00000010   01       00       00       00
    3     1        0x03   00000011   11       00       00       00
    4     2        0x08   00001000   00       01       00       00
    5     2        0x09   00001001   10       01       00       00
    6     2        0x0C   00001100   00       11       00       00
    7     2        0x0D   00001101   10       11       00       00
    8     3        0x20   00100000   00       00       01       00
    9     3        0x21   00100001   10       00       01       00
   10     3        0x24   00100100   00       10       01       00
   11     3        0x25   00100101   10       10       01       00
   12     3        0x30   00110000   00       00       11       00
   13     3        0x31   00110001   10       00       11       00
   14     3        0x34   00110100   00       10       11       00
   15     3        0x35   00110101   10       10       11       00
   16     4        0x80   10000000   00       00       00       01
   17     4        0x81   10000001   10       00       00       01
   18     4        0x84   10000100   00       10       00       01
   19     4        0x85   10000101   10       10       00       01
   20     4        0x90   10010000   00       00       10       01
   21     4        0x91   10010001   10       00       10       01
   22     4        0x94   10010100   00       10       10       01
   23     4        0x95   10010101   10       10       10       01
   24     4        0xC0   11000000   00       00       00       11
   25     4        0xC1   11000001   10       00       00       11
   26     4        0xC4   11000100   00       10       00       11
   27     4        0xC5   11000101   10       10       00       11
   28     4        0xD0   11010000   00       00       10       11
   29     4        0xD1   11010001   10       00       10       11
   30     4        0xD4   11010100   00       10       10       11
   31     4        0xD5   11010101   10       10       10       11

tests/test_divider_word.py checks the table by counting input cycles of a cycle-level model of the
equations, clocked on the edges above, for every n from 2 to 31.

Timing and word changes
-----------------------

fb is the modout of cell 0 after conversion to CMOS inside cml_div23, and its rising edge is the timing
edge. M of cell 0 rises at the input edge where cell 0 makes the last read of a cycle, so every other
cell has read its bits for that cycle before fb rises. The eight tspc_dff retiming flops are clocked by
fb and load the word there, so the cells read the new word only from the next cycle on, and every
divided period is either the old or the new ratio.

Cell 0 is the exception. Its B flop takes s through the or2, the and2 and a 20 um hv switch gate, and
where s arrives too late for the edge that raises M, B takes it two input edges later, after fb. Over
a band of input periods, which at the fast corner includes 1.2 GHz, cell 0 then read P1 after w0 had
changed (doc/failures/mmd_word_early_low_input.rst). Its two bits therefore pass a second rank of
tspc_dff, clocked by ck1 through a kit inverter. The second rank loads at a falling edge of ck1, which
follows A of cell 0:

- The fall at the edge that raises M comes before fb, so the second rank keeps the old word there.
- The next fall comes one input cycle after the rise of ck1 that drops cell 1's modout, so e of cell 0
  is already low and cell 0 has no read left in the cycle.

Both margins hold at any input frequency. Cell 0's bits change at least three input edges after the fb
edge that loaded them, and its next read is at the end of the following cycle, so the ratio still
changes one whole period after the load. The block measurement's word_delay_s is still taken on w0, the
first rank.

The reads of a cycle run from the last active cell, a few input cycles after an fb edge, down to cell 0
at the next fb edge, and the swallows they cause fall after them. A word loaded at fb edge j is
therefore read between edges j and j+1 and sets the length of the period from edge j+1 to edge j+2.
The ratio changes one whole period after the load, and the model must keep this latency.

With these edges cell 1 raises its modout one input cycle before cell 0 and cell 2 five cycles before,
for every n from 8 to 15. The model's read times build on these counts (doc/model.rst).

In the cycle-level model every change within n = 8 to 12 stays clean if the cells see the retimed word
by the fourth input edge after the edge at which cell 0 raises M, 2.2 ns at 1.8 GHz. Changes within 8
to 15 need it by the third edge (1.7 ns), because at the fourth 8 to 13, 8 to 14 and 8 to 15 give a
wrong period. One edge later, 9 to 12 gives one within 8 to 12 as well. tests/test_divider_word.py
checks both limits from both sides, so a load late enough must fail. With the rising edge of A at every
cell, as the cycle-level model and the real-number model had it before, both margins came out two edges
longer, and the earlier figure of four cycles for 8 to 15 was one edge too generous.

On transistors fb rises 0.43 to 0.66 ns after that edge and the retimed word 0.17 to 0.39 ns after
fb, while cell 1 reads 0.39 to 0.70 ns and cell 2 up to 0.50 ns further ahead of fb than in the
cycle-level model (block measurement on the schematic at tt, slow and fast, in the band tables under
tests/cases). The real-number model carries these read times (doc/model.rst), and the mmd bench judges
the circuit itself at every offset of the period.

The guarantee holds for changes that keep the chain length (8 to 15 among themselves, for example). A
change that moves the end of the chain to another cell restarts the cells after it in an arbitrary
state, so it may give one or two periods of other lengths before the new ratio holds. In the
cycle-level model 2 to 31 gives two at 15 of its 31 offsets, because the idle cells above the end
of the chain keep their modout running from cell 3's modin, and every other change of length
tested gives at most one. The product stays within n = 8 to 12, which is one length.

TSPC cells hold their state as charge for about 120 ns at ff and 125 C, as long as no node shares its
charge with a floating one. While the chain runs, the slowest clock is cell 3 at n = 31, about 17 ns
a period at 1.8 GHz, so no node is left floating for long. The longest phase that matters is the
clock of cell 2 held high through cell 1's divide-by-three cycle, 2.6 ns at 1.8 GHz and 3.9 ns at
1.2 GHz.

Start after a reset
-------------------

While rst_n is low the sequencer holds bias_en low, so the ring, the I/Q divider and cell 0 carry no
current and fb stands low. The retiming flops then hold their word only as charge. With ck low, the
precharged node y keeps the pmos above z off and ck keeps the nmos below it off, so z floats and leaks
up to vdd, and q reads 0 whatever d is. A lone tspc_dff with ck held low and an inverter on q, run by
hand from a 1 ns supply ramp, powers up with z low (q high) and q falls through vdd/2 after 0.22 us at
ff, 125 C and 1.26 V, 10.7 us at slow, 87 us at tt and 117 us at fast, with d high or low. A reset of
that length is ordinary. Cell 0's second rank leaks the same way while ck1 stands still. The word when
the input starts can therefore be 0xff, 0, or any mix of the two.

Word 0 has no P2 bit, and cell 3's modin ends the chain there (section Word and decoder). The chain
divides by 16 until its first fb edge, which loads the logic's word. The period after that edge mixes
the two chain lengths, and the logic's word holds from the next edge on. In the cycle-level model the
first fb edge comes 27 input cycles after cell 0 starts, 15 ns at 1.8 GHz, and the hold bench's deck
sees it 16 to 25 ns after the bias and input start. Both are far inside the 1.5 us of the bias and
preset states, after which the band search first counts fb/4. tests/test_divider_word.py starts the
cycle-level model from each of the 256 words the flops can hold and requires fb and the requested ratio
from the third fb edge on.

Circuits
--------

cml_div23 uses two-level CML latches, data pair above and clock pair below, with a 300 mV swing. The
NOR in front of flop A takes A through an emitter follower on its lower pair and B on its upper pair,
with a cascode on the branch that skips the upper pair, which keeps every VCE under 1.2 V at the fast
corner. The
two AND gates in front of flops B and M have an hv NMOS switch pair at the bottom, driven from the CMOS
control (S = P1 . E and E, with their complements from kit gates), so the level shift of p1, p2 and
modin costs no extra stage. modout is converted inside the cell: emitter followers, an npn pair into hv
PMOS diodes, a PMOS mirror of 150 uA into a 7.5 kohm rppd to vss, a skewed inverter and an sg13g2_inv_4
that drives fb. The M pulse lasts one input cycle, so the mirror output peaks at 0.7 to 0.9 V rather
than its final value, and the skewed inverter (threshold near 0.4 V) is what lets it switch at -40 C. A
4 uA bleed keeps the PMOS diode on and holds the idle level of that node near 0.1 V. While the
supplies ramp, the mirror gives far more than 150 uA, so a diode-connected npn13G2 holds the node near
one VBE (0.87 V at most at the fast corner, ramp included) to keep the sg13_lv inverter under 1.32 V.

The npn pair of the converter saturates while it conducts. Its hv PMOS diode load drops about 1.5 V at
150 uA, so the collector of xqc1 sits near 0.98 V under a base of 1.75 V at tt. This stretches the mo
pulse by about 90 ps. The read times, fb_delay and the -40 C peak of mo were all measured with it, and
the diode keeps its size.

The cell draws about 1.15 mA from vcc at tt (2.9 mW).

cml_div23_dummy holds the input followers and six clock pairs on one tail, biased as in the cell, so the
Q pair of the I/Q divider sees the same input as the I pair. The collectors of each side of the clock
pairs go to the emitter of an npn with its base on vcc, which holds them one VBE below vcc, where the
cell's data pairs hold theirs. That keeps the pairs' VCE near 1 V at the fast corner and gives them the
cell's base-collector bias.

tspc_div23 builds each flop as a TSPC flop whose first stage is a clocked NAND, with the control gates
from kit cells. The static bit of each control gate (P2 in the or2, P1 in the and2) drives the device
at the rail end of its series stack, and the switching input the device at the output end. tspc_dff is
the plain nine-transistor TSPC flop with an output inverter, and tspc_div4 is two TSPC toggle flops in
series.

In every first stage the clocked PMOS is placed next to the output node, and the data PMOS sit between
it and vdd. The node between them is charged by the data devices and can never reach the floating
output while the clock is high. With the order reversed, that node dumped its charge onto the output
when the data fell in a long clock-high phase, and at ff and 125 C the leaky NMOS of the next stage then
drained its precharged node, so cell 2 counted an extra cycle and tspc_div4 divided by two
(doc/failures/tspc_charge_sharing.rst).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - cml_div23
     - inp inn outp outn p1 p2 modin modout ibias vcc vdd vss
   * - cml_div23_dummy
     - inp inn ibias vcc vdd vss
   * - tspc_div23
     - ck out p1 p2 modin modout vdd vss
   * - tspc_dff
     - ck d q vdd vss
   * - tspc_div4
     - ck out vdd vss
   * - mmd
     - ip in qp qn p1p2_0 ... p1p2_7 fb ibias_div ibias_dmy vcc vdd vss

outp and outn of cml_div23 are emitter-follower outputs about one base-emitter drop below the CML
levels, for the AC-coupled cml2cmos. modout is CMOS. ibias takes 20 uA into an hv NMOS diode near 0.8 V.
tspc_div4 is placed beside mmd in the core and in the bench.

Bench
-----

benches/mmd.sp drives the I and Q pairs at 1.8 GHz with 350 mV CML swings and 25 ps edges through 440
ohm, the load resistance of the I/Q divider latch. fb drives the clock pin of an sg13g2_dfrbp_1, as the
PFD does, and a tspc_div4. The word bits come from kit inverters. Both supplies and the bias currents
ramp from zero in 1 ns at the start of each run. A first 40.5 ns run finds the first fb rising edge
after 34 ns (t0), with 11 settled, and the whole run then places one word request in every period, half
an input period inside input cycle k counted from the last fb edge. The pairs 11 and 12, 8 and 12, and 8
and 15 alternate in that order while k steps through every input cycle of the period. Because of the
one-period latency above, a request for ratio b falls in a period of ratio b, so each direction meets
every offset of the period in which its changes fall. The first change of 11 to 12, 12 to 8 and 8 to 15
falls at k = 0 in a period of 11, 11 and 8, set by the words before its pair. 12 and 8 are each held for
three periods between the second and third pair, and 9 and 10 after the third, so that every ratio of
the product has at least one settled period and the last change shows in a whole period. The last change
falls 512 ns after t0 and the last fb edge 527.2 ns after it, and the run ends at 528.5 ns.

A second case then runs the same deck at a 1.2 GHz input, the bottom of the product's range, where the
cells' clock phases are longest and a leaky dynamic node has the most time to lose its charge. It holds
8 from the start, and 9, 10, 11 and 12 each for five of their own periods from 36 ns on, and ends at
213 ns. t0 is moved beyond the run, so the vw sources hold the word of 11, and the vl sources in series
with them add the difference to the requested word, scaled by the parameter low (0 in the first case).
benches/mmd_words.py writes both sets. The requests of this case fall at fixed times, not at chosen
offsets in the period.

In both cases fb4 is counted against fb. Every fb4 period must hold exactly four fb rising edges, and a
stuck fb4 counts the periods it misses against a quarter of the fb edges.

After each case, the deck takes every pair of terminals of every sg13_lv device under the chain and the
divide-by-four, 771 node pairs in all. For each pair it writes the largest voltage over the run, supply
ramp included (peak), and the largest level the voltage holds without a break for 200 ps, 1 ns and 5 ns
from 10 ns after the supplies start (held). The deck resamples each pair on the 5 ps analysis step with
linearize and takes the running minimum over the window by doubling shifts. The peak is judged against
the 1.6 V limit that the kit's PSP cards for sg13_lv_nmos and sg13_lv_pmos give every terminal pair
(VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX). The 200 ps held level is judged against the
steady maximum of 1.32 V, the devices' 1.2 V supply plus 10%. 200 ps is longer than the overshoot of a
switching edge and shorter than the fastest clock phase (278 ps at 1.8 GHz), and 10 ns lets the 1 ns
supply ramp and cml2cmos's input bias settle (its gates stay under 0.93 V after 5 ns). The 1 ns and 5 ns
levels are printed to show how long a level lasts. benches/mmd_lv.py flattens the netlists and writes
the block into the deck, and a unit test checks that the deck holds it for the current cells. Its deck,
top instances, cells and list file are arguments, so the same check can be written into another bench.

The deck ends by printing ngspice's own /proc stat line, from which the post takes the CPU seconds
(ngspice's rusage gives only wall time).

benches/mmd_post.py prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ratio_glitches
     - divided periods that are not a whole number of input periods, or match none of the ratios
       requested at their two edges and the edge before
   * - periods_counted
     - divided periods counted from two periods before the first change
   * - offsets_missed
     - pairs of direction and offset that no change exercised, out of 66 (a direction needs every
       offset of the period length in force at most of its changes)
   * - n_missed
     - ratios from 8 to 12 with no settled period, or with a settled period of another length (a
       period is settled when one ratio was requested at its two edges and at the edge before)
   * - fb4_errors
     - fb4 periods that do not hold exactly four fb periods, and fb4 periods missing against a quarter
       of the fb edges, in both cases
   * - low_input_ghz
     - input frequency of the second case
   * - low_glitches, low_n_missed
     - ratio_glitches and n_missed of the second case
   * - lv_steady_v
     - largest level held for 200 ps across two terminals of any sg13_lv device in the chain and fb/4
   * - lv_held_1ns_v, lv_held_5ns_v
     - the same for 1 ns and 5 ns
   * - lv_overshoot_v
     - largest instantaneous voltage across two terminals of any sg13_lv device, ramp included
   * - lv_cell0_max_v
     - the largest instantaneous voltage over the pairs that name a node inside cml_div23
   * - mo_max_v, s_max_v
     - largest voltage of the converter node mo and of the hv switch gate s of cml_div23
   * - power_mw
     - average power of mmd from vcc and its own vdd
   * - fb_delay_ps
     - input rising edge to fb rising edge, median
   * - read_cell0_ps, read_cell1_ps, read_cell2_ps
     - time of each cell's end-of-cycle read before the fb edge that closes the period (cell 0 reads
       at the input edge before fb, cells 1 and 2 at the rise of their modout), median

Hold bench
----------

benches/mmd_hold.sp holds the chain and its loads from a 1 ns supply ramp for 0.5 us with both bias
inputs at zero and both sides of the I and Q pairs at vcc, as the unbiased bias block and I/Q
divider leave them. The word pins carry 0x30 (n = 12, the logic's word from reset) from kit
inverters. It then steps both bias inputs to 20 uA and starts 1.8 GHz CML clocks on both pairs
with the mmd bench's swing, edges and source resistance, Q a quarter period later, and runs for
120 ns. benches/mmd_hold_post.py reads the retimed word w0 to w7 at the start and counts the fb
periods from the fourth fb edge on. The first edge can come while the bias settles, and the next
two periods may hold the leaked word and a mix of it with the loaded one. Every later period must
be 12 input periods, and eight of them must fall within the run (period_errors). fb/4 periods
there must each hold exactly four fb periods, with none missing (fb4_errors).

The hold of 0.5 us is long enough for the flops to leak to word 0 at ff and 125 C only. The twin
rows run the bench at ff, 125 C, 1.26 V and 2.625 V, and the rows at tt, slow and fast check a
start from a word the flops still hold. While the bias is off cml2cmos rests near its trip point, and cells 1 to 3 run
on a mid-rail clock. Plain trapezoidal integration stopped there once with a time step too small,
so the deck damps it (xmu 0.4) and holds a 50 ps step limit.

Runs of ``signoff sim signoff/isarclk.toml mmd_hold --corner tt,slow,fast`` on this tree
(schematic; the twin corner comes from its rows):

.. list-table::
   :header-rows: 1

   * - Corner
     - Word at the start
     - First fb edge after the start
     - period_errors, fb4_errors
     - CPU s
   * - tt
     - 0xff
     - 17.86 ns
     - 0, 0
     - 211
   * - slow
     - 0xff
     - 18.58 ns
     - 0, 0
     - 180
   * - fast
     - 0xff
     - 16.84 ns
     - 0, 0
     - 243
   * - ff, 125 C, 1.26 V, 2.625 V
     - 0
     - 18.84 ns
     - 0, 0
     - 235

A hand run of the deck at slow with a 20 us hold, where the flops reach word 0, is recorded in
doc/failures/mmd_hold_dead_word.rst.

Results
-------

The mmd bench on the schematic, with cell 3's modin tied high, both cases and the lv check with three
hold times. Every column is one run of `signoff sim signoff/isarclk.toml mmd` on this tree at the
corner with its own temperature and supplies given by --at (fast_hot_low as `--corner fast --at
temp=125 --at vdd=1.14 --at vcc=2.375`), the four side by side with up to eight other simulations on
the machine. cpu_s is the CPU time of ngspice for both cases and the lv check. The bench's limit is
80 minutes of wall time, twice the 39 minutes that it took at fast in a clean-clone CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - fast_hot_low
   * - ratio_glitches
     - 0
     - 0
     - 0
     - 0
   * - n_missed
     - 0
     - 0
     - 0
     - 0
   * - offsets_missed
     - 0
     - 0
     - 0
     - 0
   * - fb4_errors
     - 0
     - 0
     - 0
     - 0
   * - low_glitches
     - 0
     - 0
     - 0
     - 0
   * - low_n_missed
     - 0
     - 0
     - 0
     - 0
   * - lv_steady_v
     - 1.380
     - 1.317
     - 1.457
     - 1.274
   * - lv_held_1ns_v
     - 1.377
     - 1.289
     - 1.454
     - 1.251
   * - lv_held_5ns_v
     - 1.354
     - 1.267
     - 1.423
     - 1.209
   * - lv_overshoot_v
     - 1.482
     - 1.461
     - 1.518
     - 1.366
   * - mo_max_v
     - 0.80
     - 0.70
     - 0.87
     - 0.70
   * - s_max_v
     - 1.25
     - 1.18
     - 1.30
     - 1.18
   * - power_mw
     - 3.78
     - 3.58
     - 4.28
     - 4.23
   * - fb_delay_ps
     - 504
     - 639
     - 528
     - 445
   * - read_cell1_ps
     - -1609
     - -1563
     - -1769
     - -1600
   * - read_cell2_ps
     - -3546
     - -3370
     - -3794
     - -3573
   * - cpu_s
     - 1464
     - 1461
     - 1645
     - 1424

The crossings below ran on the tree before the second rank and the present gate order, and were not
run again after them. The crossings of signoff/crossings/isarclk_crossings.toml, run once outside CI, and tt at 125 C
(`signoff sim signoff/isarclk.toml mmd --corner tt --at temp=125`, run on the bench before the 1 ns and
5 ns hold times were added, so it has no figure for them). fast_hot_low comes from the twin rows of
signoff/isarclk.toml (`--corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375`), which give the same
corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 125 C
     - slow_cold
     - fast_hot_low
     - mos_ss_passives_bcs
     - mos_ff_passives_wcs
   * - ratio_glitches
     - 0
     - 0
     - 0
     - 0
     - 0
   * - n_missed
     - 0
     - 0
     - 0
     - 0
     - 0
   * - offsets_missed
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fb4_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - low_glitches
     - 0
     - 0
     - 0
     - 0
     - 0
   * - low_n_missed
     - 0
     - 0
     - 0
     - 0
     - 0
   * - lv_steady_v
     - 1.366
     - 1.361
     - 1.277
     - 1.326
     - 1.482
   * - lv_held_1ns_v
     - n/a
     - 1.361
     - 1.231
     - 1.321
     - 1.474
   * - lv_held_5ns_v
     - n/a
     - 1.361
     - 1.209
     - 1.302
     - 1.440
   * - lv_overshoot_v
     - 1.526
     - 1.373
     - 1.374
     - 1.424
     - 1.528
   * - mo_max_v
     - 0.70
     - 0.86
     - 0.70
     - 0.68
     - 0.88
   * - s_max_v
     - 1.24
     - 1.19
     - 1.17
     - 1.18
     - 1.31
   * - power_mw
     - 4.25
     - 2.73
     - 4.19
     - 3.55
     - 4.21
   * - fb_delay_ps
     - 519
     - 703
     - 445
     - 684
     - 460
   * - read_cell1_ps
     - -1604
     - -1637
     - -1603
     - -1680
     - -1646
   * - read_cell2_ps
     - -3534
     - -3457
     - -3575
     - -3512
     - -3656
   * - cpu_s
     - 856
     - 1217
     - 707
     - 794
     - 968

Every ratio from 8 to 12 divides correctly at every corner and crossing, in its settled periods and
through the changes of the three pairs at every input cycle of the period at 1.8 GHz, and in the held
words at 1.2 GHz. fb4 is exactly a quarter of fb everywhere. Before the stack-order fix, fast_hot_low
gave 14 wrong periods of 91 (18 for 10 and 15 for 11), and tspc_div4 divided by two at ff and 125 C.
Before the second rank, the 1.2 GHz case at fast gave a period of 8 at the change from 9 to 10 and one
of 10 at 11 to 12 (doc/failures/mmd_word_early_low_input.rst).

chain_lv_overshoot is met at every run. Its largest figure is still the AC-coupled input of cml2cmos
in the supply ramp. chain_lv_steady is met at slow and fast_hot_low only. The held levels above 1.32 V
come from floating nodes that a gate edge pushes 0.13 to 0.2 V beyond a rail, where they stay until
the next edge. At -40 C almost nothing leaks them back:

- the series node of the NMOS stack inside kit gates (the and2 that drives s in cell 1, after its P1
  falls at a word change, and the gates that drive s and sb in cell 0), up to 1.457 V at fast,
- the stack and first-stage nodes of the TSPC cells, retiming flops and tspc_div4, up to 1.42 V at
  fast.

The 5 ns levels stay within 35 mV of the 200 ps ones, so a longer hold would not meet the row either.
The attempts on these nodes are recorded in doc/failures/chain_lv_steady_floating_nodes.rst. bbar of
cells 1 to 3, which held 1.46 V for 40 to 60% of the time before the TSPC stack-order fix, holds
1.357 V for 200 ps and 0.91 V for 1 ns at fast.

The npn clamp holds mo to 0.88 V at most, where it reached 1.94 V during the supply ramp without it, and
it adds 40 to 50 ps to fb_delay. The s node, an ordinary kit gate output, peaks at 1.31 V.

In earlier hand runs at tt with the first converter version and the word held for four periods of
each ratio, the chain settled to the requested ratio for n = 13 to 15 and for n = 2, 3,
5, 7, 16, 21 and 31. The change from 15 to 2 moves the end of the chain and gave one period of 2.95
input periods, as expected for a change of length. tspc_div4 gave exactly four fb periods per output
period over the tt run.

In a 20 ns run of cml_div23 alone, the largest VCE was 1.18 V (input followers, fast corner).
