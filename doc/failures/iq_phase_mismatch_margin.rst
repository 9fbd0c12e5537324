Quadrature phase margin under mismatch
======================================

The iq bench (ring-driven I/Q divider with its loads and the four output buffers, 30 mismatch
samples at tt) gave 3.90 degrees at worst against the 4 degree limit of iq_phase. Adding the
ring's band temperature units and the new trim DAC added devices ahead of the divider in the
deck, so every later instance drew other mismatch values from the same seeds. With the circuit
of the divider and buffers unchanged, the clean-clone CI run then gave 0.54 to 4.83 degrees,
with samples 10, 22 and 7 at 4.83, 4.12 and 4.04. The design's margin was within the spread of
one set of draws.

Which mismatch sets it
----------------------

We reran the 30 sample decks of that CI run by hand with one library section switched to its
nominal model at a time (schematic). The worst of 30 and its seeds:

.. list-table::
   :header-rows: 1

   * - Mismatch left out
     - Worst of 30
   * - none (CI run)
     - 4.83
   * - rppd
     - 5.34
   * - npn13G2
     - 4.07
   * - sg13_hv MOS
     - 4.52
   * - sg13_lv MOS
     - 2.84
   * - all MOS
     - 2.70

So the lv devices set it, and the buffers are the only lv devices in the signal path.

Attempts
--------

Each attempt is ``signoff sim signoff/isarclk.toml iq --corner tt`` (30 samples, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - iq_phase (worst of 30)
     - duty, lowest and highest
   * - 1: buffer output driver, its balance copy and the cross-coupled pair at 0.2 um, 1.5 times wider
     - 3.995
     - 47.37 to 48.30%
   * - 2: as 1, with the output pmos 1.75 times the nmos to centre the duty
     - 4.025 (1 outside)
     - 48.36 to 49.29%
   * - 3: as 2, with the first stage at 0.26 um, 1.33 times wider
     - 4.179 (2 outside)
     - 48.26 to 49.14%

None gave margin. Attempt 1 meets the row by 0.005 degrees while moving the duty 2% off
centre, so the buffers keep their former sizes. The sample that sets the worst case moved from
one attempt to the next, which points at the buffers' first two stages together rather than at
one device. A quadrature margin needs a buffer redesign (larger first and second stages with
coupling capacitors scaled to keep the gate swing, or a duty and phase correction loop), which
was not done here. iq_phase stays in ``signoff/pending`` with its best figure of 4.83 degrees.

With the real chain input
-------------------------

The iq bench now loads the I pair with the chain's first cell (cml_div23 with its own buffer,
word bits at n = 12) and the Q pair with its dummy, as the IP has them, and starts from zero
supplies (doc/failures/iq_zero_supply_search.rst). This is not a sizing attempt, since the
divider and buffers did not change. In ``signoff sim signoff/isarclk.toml iq --corner tt`` on
this tree (30 samples, schematic) iq_phase is 0.65 to 5.28 degrees, with samples 25 and 8 at
5.28 and 4.57 outside the limit. The chain input is placed after the buffers in the deck, so
the ring, the divider, the dummy and the buffers draw the same mismatch whichever cell loads
the I pair. The buffers draw other values than in the CI run above, where two dummies came
ahead of them. We reran two of its decks by hand with the dummy in place of the cell.
Without mismatch the phase error is 0.001 degrees with the dummy on both pairs and 0.010
degrees with the real cell, so the dummy cancels the load asymmetry to about 0.01 degrees.
Sample 25 gives 5.276 degrees with the dummy on the I pair and 5.278 with the real cell. The larger worst case comes from the new draws of the buffers, and
iq_phase stays in ``signoff/pending`` with 5.28 degrees.

With the buffers' start-up clamp
--------------------------------

The start-up clamp added two HBTs, two capacitors and a resistor to every buffer (failure note
"Output buffer gates pulled above 2 V in the supply ramp"), so the buffers and the chain input
after them draw other mismatch values again. ``signoff sim signoff/isarclk.toml iq --corner tt``
on this tree (30 samples, schematic, 6,463 CPU s for the 31 runs) gives 0.60 to 4.007 degrees,
with sample 30 alone outside the limit. The next worst are 3.26 and 3.22 degrees. Duty cycles
are 50.15 to 51.31%. The clamp is off in operation, so this is a new set of draws rather than a
change of the margin, and iq_phase stays open.

With the ring stage extracted, the draws moved again. The clean-clone CI run on the
extracted stage (30 samples at tt) gave 0.031 degrees on the nominal run and 3.679 degrees at
worst (sample 8), so iq_phase is met there, with 0.32 degrees of margin. The circuit of the
divider and buffers is the one that gave 4.007 and 5.28 degrees with other draws, so the
margin is still not the fifth that a mismatch figure should carry.
That run had the buffers' start-up clamp, which has since been taken out
(doc/failures/iq_buffer_gate_overshoot.rst), so the draws of the present tree have not been
run and the row stays open.

Without the clamp, on the extracted stage, ``signoff sim signoff/isarclk.toml iq --corner tt``
(30 samples, extracted ring stage, schematic divider and buffers) gives 0.651 to 3.886 degrees,
worst at sample 18, with duty cycles of 49.86 to 50.83%. iq_phase is met there with 0.11 degrees
of margin and leaves ``signoff/pending``. Across the four sets of draws that this circuit of the
divider and buffers has seen, its worst sample read 5.28, 4.007, 3.679 and 3.886 degrees, so the
row is met on the present draws only; a fifth of margin (3.2 degrees) needs the buffers' and
the latch pairs' mismatch cut, which has not been done.
