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

Which mismatch sets the present worst samples
---------------------------------------------

We reran samples 1 and 18 of the iq bench at tt by hand (the bench's own decks and seeds,
extracted ring stage, schematic divider and buffers) with the mismatch of one group of devices
switched off at a time. The kit's per-instance switch (mm_ok) skips the random draw, which moves
the draws of every later device, so for these runs a copy of the kit's mismatch libraries scaled
the deviation by the switch and kept the draw. With every group on, sample 18 gave 3.886 degrees,
as in the bench. Each run splits into two parts that hardly interact: the quadrature error at the
divider's differential outputs, and the delay of each buffer from its input crossing to its output
edge, taken against the mean of the four buffers.

Divider, position of the Q and Qb crossings against I (degrees):

.. list-table::
   :header-rows: 1

   * - Group
     - Sample 1 (Q, Qb)
     - Sample 18 (Q, Qb)
   * - all
     - -1.44, -1.02
     - -1.24, -1.10
   * - clock followers and clock pairs (HBT)
     - -0.21, -0.21
     - -0.88, -0.88
   * - data and latch pairs (HBT)
     - -0.22, +0.02
     - +0.23, +0.21
   * - tails, mirror and load resistors
     - -0.47, -0.27
     - not split
   * - ring, clock coupling, chain cell and dummy
     - -0.31, -0.34
     - not split

Buffers, delay against the mean of the four (degrees, I, Q, Ib, Qb):

.. list-table::
   :header-rows: 1

   * - Group
     - Sample 1
     - Sample 18
   * - all
     - +0.86, +0.73, -0.34, -1.25
     - +2.20, -0.08, -1.52, -0.60
   * - first stage with its coupling and feedback
     - +0.01, +0.63, -0.45, -0.19
     - +0.84, -0.12, -0.16, -0.56
   * - second stage with its coupling and feedback
     - -0.09, +0.97, +0.39, -1.27
     - +0.67, -0.20, -0.34, -0.13
   * - output driver and balance inverter
     - +0.23, -0.08, -0.75, +0.60
     - +0.69, +0.24, -1.02, +0.09 (with the cross-coupled pair)
   * - cross-coupled pair
     - +0.19, -0.21, +0.21, -0.20
     -

In sample 1, with the buffers' MOS keeping only their length and width deviations, the buffer
delays read +0.60, +0.07, -0.28 and -0.39, which is a fifth of the buffers' variance. The rest is
threshold and mobility mismatch, which only area reduces. Splitting devices into parallel
instances averages the length deviation alone, so it was not tried.

No one group sets the worst case. The divider's Q pair lags I by about 1.2 degrees in both
samples, from its clock path in sample 18 and from several groups in sample 1. Every buffer stage
adds a similar share, and the buffers' mean delay is 148 degrees (228 ps) at 1.8 GHz, so a 1.5%
delay mismatch in one buffer is 2.2 degrees.

Two sizings of the buffers were run on sample 18 alone (the draws are unchanged, since only
sizes change):

.. list-table::
   :header-rows: 1

   * - Buffer sizing
     - Sample 18 (deg)
     - Duty (%)
     - Bench power (mW)
   * - as in the design
     - 3.886
     - 50.07 to 50.70
     - 9.30
   * - first and second stage nmos at 0.3 um and 1.5 times wider (same W/L, 2.25 times the area)
     - 3.795
     - 51.89 to 52.55
     - 10.31
   * - as above, with the output driver and balance nmos at 6.15/0.2 um
     - 3.960
     - 49.35 to 49.95
     - 10.54

Neither is worth its duty shift and power. A worst case of 3.2 degrees on 30 samples needs the
spread cut by a fifth in both the divider and the buffers, which these sizes do not reach. The
likely routes are a buffer with a much shorter delay (fewer or faster stages behind an emitter
follower, so that the divider does not see the larger input capacitance) and twice the parallel
HBTs in the divider's clock path. Neither has been designed or run. iq_phase was met by 0.11
degrees on the draws of the tree before the buffers' vdd-driven start-up clamp, which changes the
draws again (failure note "Output buffer gates pulled above 2 V in the supply ramp").

The buffers were changed after this, when mismatch runs at slow and fast showed the miss there
(failure note "I/Q phase error over 4 degrees at the slow corner").
