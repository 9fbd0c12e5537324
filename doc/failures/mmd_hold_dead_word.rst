Divider chain stopped for good after a long reset
=================================================

After a reset of some microseconds the feedback chain gave no fb edge at all once the bias and its
input started, so the band search counted nothing, ended in cal_fail with the pump off, and the
loop never locked. A restart or a new n could not recover it, since both need fb.

While rst_n is low the sequencer holds bias_en low, so cell 0 carries no current and fb stands low.
The eight retiming flops of mmd and the two of cell 0's second rank are dynamic TSPC flops with fb
(or ck1) as their only clock and no reset. With ck low, node z floats and leaks up to vdd, so q
reads 0 whatever d is. A lone tspc_dff with ck held low, run by hand from a 1 ns supply ramp,
powers up reading 1 and crosses vdd/2 after 0.22 us at ff, 125 C and 1.26 V, 10.7 us at slow,
87 us at tt and 117 us at fast. Word 0 has no P2 bit, and cell 3's modin was tied to vss, so no
cell ended the chain, no cell ever raised its modout, and the flops were never clocked again to
take the logic's word. fb4 stopped with fb.

No bench had shown it. Every transistor bench ramps the supplies and starts the bias and the clocks
within nanoseconds, so the flops start from their power-up word (0xff, which ends the chain at cell
0) and are clocked before they leak. The model's flops powered up holding the word at their inputs.

The mmd_hold bench now holds the chain for 0.5 us after the supply ramp with the bias off and both
input pairs at vcc, then starts the bias and a 1.8 GHz input and counts fb and fb/4 for 120 ns
(doc/divider_chain.rst). On the circuit with modin tied to vss (``signoff sim signoff/isarclk.toml
mmd_hold --corner tt,slow,fast``, schematic) it read word 0 at the start at ff, 125 C, 1.26 V and
2.625 V, with no fb edge (chain_hold_hot_high 8, chain_hold_fb4_hot_high 1), and word 0xff with
every period right at tt, slow and fast. A hand run of an earlier form of the deck at slow with a
20 us hold (supplies from 50 mV, 100 ps step limit, plain trapezoidal, 29.8 CPU minutes) read 0xff
at 1 us, 0xcf at 5 us and 0 from 10 us on, and gave no fb edge either.

Cell 3's modin is now tied to vdd. Any word without a P2 bit then ends the chain at cell 3, word 0
divides by 16, and the first fb edge loads the logic's word. Words from the decoder all carry a P2
bit, so every ratio from 2 to 31 is unchanged. The cycle-level model of tests/test_divider_word.py
now starts from each of the 256 words and requires fb and the requested ratio from the third fb
edge on, and it gives no fb at all from five such words with modin low. The real-number model's
flops start at word 0 and its cell 3 has modin high.

A first version of the bench started the flops in their leaked state through .ic lines and uic.
Every node outside the .ic lines then started at 0 V under full supplies, and the first cell's
converter pulsed fb within a nanosecond, which loaded 0xff or, with the converter's nodes preset
too, the logic's word before the hold had begun; at fast that run stopped at its first step. A hold from the ramp at plain trapezoidal and a 100 ps limit stopped once with a time step
too small at 131 ns, where cml2cmos rests near its trip point and cells 1 to 3 take a mid-rail
clock, so the bench damps trapezoidal integration (xmu 0.4) and holds a 50 ps limit. Only ff at
125 C reaches the leaked word within 0.5 us. A hold long enough for slow costs about 30 CPU
minutes a run, so it was run by hand and is not in CI.

A hand run of the present deck at slow after the change (20 us hold, 100 ps step limit, damped
trapezoidal, 32.3 CPU minutes) read 0xff at 5 us and 0 from 10 us on, gave its first fb edge 25.1 ns after the
start, and had no period or fb/4 error. In the bench's own runs the ff and 125 C twin starts from
word 0 as well and gives its first fb edge after 18.8 ns, with no error.

The change costs the product one thing outside n = 8 to 12: the idle cells above the end of the
chain now keep their modout running, and in the cycle-level model a change from 2 to 31 gives two
periods of other lengths at 15 of its 31 offsets, where it gave one. That case stays in the unit
tests as a listed miss (signoff/pending).
